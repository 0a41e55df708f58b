comb bench: duty cycle and period spread, line held at one period plus offset
* ---------------------------------------------------------------------------
* comb.sp : duty cycle and period spread of the output
* ---------------------------------------------------------------------------

.param fref = 1e9
.param offset = 0
.include benches/refclk.inc
.include circuits/vcdl.spice
.include benches/tapbuffers.inc

* The default sparse solver is used, because KLU loses DC points at the slow
* corner with mismatch. With noopiter and the start vc of the loop below, KLU
* found none for 9 of 40 samples (1 GHz and 750 MHz, -8 ps), and the sparse
* solver found all 40. Every DC point here needs gmin stepping, so the first
* plain Newton attempt is skipped (noopiter).
.option sparse noopiter

.csparam tref = {1/fref}
.csparam target = {1/fref+offset}
.csparam offset_s = {offset}
.csparam ref_td_s = {ref_td}
.csparam vlogic = {vdd_lo}
.csparam vsupply = {vdd}

* ============================================================================
* Supplies, bias and line
* ============================================================================
Vdd  vdd    0 dc {vdd}
Vddc vddc   0 dc {vdd}
Vddb vddb   0 dc {vdd}
Vlo  vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ideal loop: vc and band, set at the pauses of the transient
Vvcp vcp   0 dc 1.2
Vvcn vcn   0 dc 1.2
Vb0  band0 0 dc 0
Vb1  band1 0 dc 0
Vb2  band2 0 dc 0

* pause counter, read by the stop conditions
Varm arm   0 dc 1

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

* ============================================================================
* Combiner, output buffer and tap loads
* ============================================================================
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vddc 0 comb
Xbuf combp combn outp outn vbn vddb 0 outbuf
XCl outp outn cap_cmim w=6.3u l=6.3u

Xload tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo 0 tapbuffers

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(tap8p) v(tap8n) v(outp) v(outn) vddc#branch vddb#branch v(arm)

* ============================================================================
* Ideal loop
* ============================================================================
* The loop runs inside one transient, paused just after each measured edge
* leaves tap 8. The DC point is found at the start vc of the table below,
* which holds the line at edge 3 in the bench without mismatch. Edge 1
* leaves the DC point 17 to 35 ps long and is never used. Edge 2 is still
* long by dc_excess against edge 4 (0.26 to 0.63 ps, and from edge 3 on the
* line drifts by up to 0.08 ps a cycle), so it only probes. Within 0.3 ps
* once dc_excess is taken off, edge 3 is measured at the same vc. Otherwise
* vc takes a Newton step (guessed gain) or a secant step (two edges in one
* band), and the edge measured next is the second to enter tap 0 after the
* step. The first measured edge within 0.4 ps of the target ends the loop,
* and its reference cycle is measured.
*
* After a plain vc step the delay settles as 0.4 dD exp(-t / 0.41 ns) at tt,
* which left 3.5 % of a 20 ps step on the edge entering 1 ns later. Each step
* therefore overshoots and decays back exponentially. At tt an overshoot of
* 0.67 of the step with 0.25 ns left -1 % there, 0.9 with 0.3 ns +1.5 % and
* 0.75 with 0.27 ns under 0.2 %, and the last also held at fast. The slow
* corner settles more slowly (6.5 % left without an overshoot, 2.8 % with
* 0.75), and 1.2 with 0.3 ns left 0.9 % there.

* start points, corners told apart by their supply
* vc0 (vc at offset 0) and vc_per_ps (its slope in offset) come from the
* bench's own lock at -8 and +8 ps, and dc_excess from its edges 2 to 4 at
* offset 0. The relative line gain (dD/dvc)/D follows from vc_per_ps.
* overshoot and tau_over shape each vc step, as below.
let code = 1
let vc0 = 0.05424
let vc_per_ps = 0.002018
let dc_excess = 0.26e-12
let overshoot = 0.75
let tau_over = 0.27e-9
if tref > 1.1e-9
  let code = 5
  let vc0 = -0.01909
  let vc_per_ps = 0.001510
  let dc_excess = 0.57e-12
end
if vsupply < 2.45
  let code = 0
  let vc0 = -0.23151
  let vc_per_ps = 0.002155
  let dc_excess = 0.63e-12
  let overshoot = 1.2
  let tau_over = 0.3e-9
  if tref > 1.1e-9
    let code = 2
    let vc0 = -0.02486
    let vc_per_ps = 0.001918
    let dc_excess = 0.49e-12
  end
end
if vsupply > 2.55
  let code = 4
  let vc0 = 0.01476
  let vc_per_ps = 0.001606
  let dc_excess = 0.41e-12
  if tref > 1.1e-9
    let code = 7
    let vc0 = 0.14992
    let vc_per_ps = 0.001496
    let dc_excess = 0.34e-12
  end
end
let vc = vc0 + vc_per_ps*offset_s*1e12
let gain_guess = 1e-12/(vc_per_ps*target)
let vp = 1.2 + vc/2
let vn = 1.2 - vc/2
let b0 = (code % 2)*vlogic
let b1 = (floor(code/2) % 2)*vlogic
let b2 = (floor(code/4) % 2)*vlogic
alter vvcp dc = $&vp
alter vvcn dc = $&vn
alter vb0 dc = $&b0
alter vb1 dc = $&b1
alter vb2 dc = $&b2

let band_vc = 0.19
let tolerance = 0.4e-12
let lead = 0.02e-9 + target/8
let tstep = 5e-12
let tlimit = ref_td_s + 16*tref

* A stop "when time = t" fires only within 3 ulps of t, and the transient can
* reach the stop's breakpoint further off (5 ulps short for a pause at
* 5.90798 ns after one at 5.74048 ns), so that stop never fires and the
* transient runs on to its end. Each pause is therefore "time ge t", tied to
* its own value of varm so that the stops before it stay quiet.
let edge = 2
let tpause = ref_td_s + lead + (edge - 1)*tref + target + 20e-12
let pause_id = 1
let arm_lo = pause_id - 0.5
let arm_hi = pause_id + 0.5
stop when time ge $&tpause when v(arm) gt $&arm_lo when v(arm) lt $&arm_hi
tran $&tstep $&tlimit 0 $&tstep

let paired = 0
let done = 0
let bad = 0
let phase = 0
let waits = 0
let vc_last = 0
let d_last = 0
let dline = 0
while phase < 6
  let phase = phase + 1

  * ---- the pause just made ----
  * A transient that ran past its pause would leave every search below on
  * edges of a line it no longer holds. Stop times carry six digits (0.05 ps
  * at 16 ns), and the first point past a breakpoint missed by a few ulps
  * can come up to a step later.
  let tnow = time[length(time) - 1]
  if tnow < tpause - 0.1e-12 | tnow > tpause + tstep
    echo "comb: the transient stopped at $&tnow s, not at its pause at $&tpause s"
    let bad = bad + 1
    break
  end

  * ---- this phase's edge at tap 0 and tap 8 ----
  * Tap 8 is searched from half a period after tap 0, past the edge before.
  let d0 = v(tap0p) - v(tap0n)
  let d8 = v(tap8p) - v(tap8n)
  let tfrom = ref_td_s + (edge - 1)*tref
  let ta = -1
  meas tran ta when d0=0 rise=1 from=$&tfrom
  let tsearch = ta + 0.5*target
  let d8low = 1
  meas tran d8low min d8 from=$&tsearch
  let d8end = d8[length(d8) - 1]
  if d8low > -0.02 | d8end < 0.02
    if waits > 20 | tnow > tlimit - tref
      echo "comb: no tap 8 edge after tap 0 at $&ta"
      let bad = bad + 1
      break
    end
    let waits = waits + 1
    let phase = phase - 1
    let tpause = tnow + 15e-12
  else
    let tb = -1
    meas tran tb when d8=0 rise=1 from=$&tsearch
    let dline = tb - ta
    if ta < tfrom | dline < 0.5*target | dline > 1.5*target
      echo "comb: edge $&edge lost"
      let bad = bad + 1
      break
    end
    let lead = ta - tfrom
    let dps = dline*1e12
    echo "comb: phase $&phase edge $&edge band $&code vc $&vc dline $&dps ps"
    if edge = 2
      let dline = dline - dc_excess
    end
    let err = dline - target
    if edge > 2 & abs(err) < tolerance
      let done = 1
      break
    end

    if edge = 2 & abs(err) < 0.3e-12
      * ---- edge 2 close enough: edge 3 is measured at the same vc ----
      let later = 1
    else
      * ---- next vc: Newton, secant within one band, or a band step ----
      * Two edges under 3 ps apart give a noisy slope, so they enter no secant.
      let gain = gain_guess*dline
      if paired > 0 & abs(dline - d_last) > 3e-12
        let gain = (dline - d_last)/(vc - vc_last)
      end
      let vc_next = vc - err/gain
      let vc_last = vc
      let d_last = dline
      let paired = paired + 1
      let later = 2
      if abs(vc_next) > 0.35
        let shift = floor(vc_next/band_vc + 0.5)
        if code + shift < 0
          let shift = -code
        end
        if code + shift > 7
          let shift = 7 - code
        end
        if shift = 0 & abs(vc_next) > 0.4
          echo "comb: vc $&vc_next needed in the end band $&code"
          let bad = bad + 1
          break
        end
        if shift <> 0
          let code = code + shift
          let vc_next = vc_next - band_vc*shift
          let paired = 0
          let later = 3
        end
      end

      * ---- vc with its overshoot, from now ----
      let vp = 1.2 + vc_next/2
      let vn = 1.2 - vc_next/2
      let vp_over = vp + overshoot*(vc_next - vc)/2
      let vn_over = vn - overshoot*(vc_next - vc)/2
      let vc = vc_next
      let b0 = (code % 2)*vlogic
      let b1 = (floor(code/2) % 2)*vlogic
      let b2 = (floor(code/4) % 2)*vlogic
      alter vb0 dc = $&b0
      alter vb1 dc = $&b1
      alter vb2 dc = $&b2
      alter @vvcp[exp] = [ $&vp_over $&vp $&tnow $&tau_over 1 1e-9 ]
      alter @vvcn[exp] = [ $&vn_over $&vn $&tnow $&tau_over 1 1e-9 ]
    end

    * ---- next edge: the one after, or two (three after a band step) on ----
    let edge = edge + later
    let tpause = ref_td_s + lead + (edge - 1)*tref + target + 20e-12
    if tpause > tlimit - tref
      echo "comb: no time left for edge $&edge"
      let bad = bad + 1
      break
    end
    let waits = 0
  end

  * ---- on to the next pause ----
  if tpause < tnow + tstep
    echo "comb: pause at $&tpause s asked for at $&tnow s"
    let bad = bad + 1
    break
  end
  let pause_id = pause_id + 1
  let arm_lo = pause_id - 0.5
  let arm_hi = pause_id + 0.5
  alter varm dc = $&pause_id
  stop when time ge $&tpause when v(arm) gt $&arm_lo when v(arm) lt $&arm_hi
  resume
end
if done = 0
  let bad = bad + 1
  echo "comb: the loop did not hold the line within 0.4 ps"
end

* ---- the held edge's reference cycle ----
let tend = ta + tref + 0.18e-9
let tnow = time[length(time) - 1]
if done > 0 & tnow < tend
  let pause_id = pause_id + 1
  let arm_lo = pause_id - 0.5
  let arm_hi = pause_id + 0.5
  alter varm dc = $&pause_id
  stop when time ge $&tend when v(arm) gt $&arm_lo when v(arm) lt $&arm_hi
  resume
end
let dline_err = dline - target
let tstop = time[length(time) - 1]
let sim_ns = tstop*1e9

* ============================================================================
* Output periods of the held edge's reference cycle
* ============================================================================
let d0 = v(tap0p) - v(tap0n)
let dt1 = v(tap1p) - v(tap1n)
let dt2 = v(tap2p) - v(tap2n)
let dt3 = v(tap3p) - v(tap3n)
let dt4 = v(tap4p) - v(tap4n)
let dt5 = v(tap5p) - v(tap5n)
let dt6 = v(tap6p) - v(tap6n)
let dt7 = v(tap7p) - v(tap7n)
let dout = v(outp) - v(outn)
let tap = vector(10)
let rise = vector(5)
let fall = vector(4)
let tap[0] = ta
let tap[8] = tb
* Each tap's edge is searched from the one before.
let tn = -1
meas tran tn when dt1=0 rise=1 from=$&ta
let tap[1] = tn
let tfrom = tap[1]
let tn = -1
meas tran tn when dt2=0 rise=1 from=$&tfrom
let tap[2] = tn
let tfrom = tap[2]
let tn = -1
meas tran tn when dt3=0 rise=1 from=$&tfrom
let tap[3] = tn
let tfrom = tap[3]
let tn = -1
meas tran tn when dt4=0 rise=1 from=$&tfrom
let tap[4] = tn
let tfrom = tap[4]
let tn = -1
meas tran tn when dt5=0 rise=1 from=$&tfrom
let tap[5] = tn
let tfrom = tap[5]
let tn = -1
meas tran tn when dt6=0 rise=1 from=$&tfrom
let tap[6] = tn
let tfrom = tap[6]
let tn = -1
meas tran tn when dt7=0 rise=1 from=$&tfrom
let tap[7] = tn
let tfrom = ta + 0.5*tref
let tn = -1
meas tran tn when d0=0 rise=1 from=$&tfrom
let tap[9] = tn

* Each output edge is the first after its tap edge. The combiner's latency
* is checked against the shortest tap step, so no edge is paired with the
* wrong tap.
let k = 0
while k < 4
  let tfrom = tap[2*k]
  let tn = -1
  meas tran tn when dout=0 rise=1 from=$&tfrom
  let rise[k] = tn
  let tfrom = tap[2*k+1]
  let tn = -1
  meas tran tn when dout=0 fall=1 from=$&tfrom
  let fall[k] = tn
  let k = k + 1
end
let tfrom = tap[9]
let tn = -1
meas tran tn when dout=0 rise=1 from=$&tfrom
let rise[4] = tn

let tapn = vector(9)
let tapn[0] = tap[0]
let tapn[1] = tap[1]
let tapn[2] = tap[2]
let tapn[3] = tap[3]
let tapn[4] = tap[4]
let tapn[5] = tap[5]
let tapn[6] = tap[6]
let tapn[7] = tap[7]
let tapn[8] = tap[9]
let steps = vector(8)
let lat_on = vector(5)
let lat_off = vector(4)
let k = 0
while k < 8
  let steps[k] = tapn[k+1] - tapn[k]
  let k = k + 1
end
let k = 0
while k < 4
  let lat_on[k] = rise[k] - tapn[2*k]
  let lat_off[k] = fall[k] - tapn[2*k+1]
  let k = k + 1
end
let lat_on[4] = rise[4] - tapn[8]
let margin = (tstop - rise[4])*1e12
if vecmin(steps) < 0.5*tref/8 | vecmin(lat_on) < 0 | vecmin(lat_off) < 0
  let bad = bad + 1
  echo "comb: an edge of the held cycle is missing"
end
if vecmax(lat_on) > vecmin(steps) | vecmax(lat_off) > vecmin(steps)
  let bad = bad + 1
  echo "comb: the combiner's latency exceeds a tap step"
end
if abs(dline_err) > 0.5e-12
  let bad = bad + 1
  echo "comb: the loop left the line off its target"
end

* ---- figures ----
let period = vector(4)
let duty = vector(4)
let k = 0
while k < 4
  let period[k] = rise[k+1] - rise[k]
  let duty[k] = 100*(fall[k] - rise[k])/period[k]
  let k = k + 1
end
let duty_dev = abs(duty - 50)
let worst = 0
let k = 1
while k < 4
  if duty_dev[k] > duty_dev[worst]
    let worst = k
  end
  let k = k + 1
end
let duty_pct = duty[worst]
let period_pp_ps = (vecmax(period) - vecmin(period))*1e12
let tend = rise[4]
let tbegin = rise[0]
meas tran icomb avg vddc#branch from=$&tbegin to=$&tend
meas tran ibuf avg vddb#branch from=$&tbegin to=$&tend
let comb_idd_ma = -icomb*1e3
let outbuf_idd_ma = -ibuf*1e3
let idd_ma = comb_idd_ma + outbuf_idd_ma
let dline_ps = dline*1e12
let dline_err_ps = dline_err*1e12
let vc_mv = vc*1e3
let band = code
if bad > 0
  echo "comb: $&bad checks failed; figures forced to fail"
  let duty_pct = 0
  let period_pp_ps = 999
end

let p1 = period[0]*1e12
let p2 = period[1]*1e12
let p3 = period[2]*1e12
let p4 = period[3]*1e12
let u1 = duty[0]
let u2 = duty[1]
let u3 = duty[2]
let u4 = duty[3]
let sp = steps*1e12
let lon = lat_on*1e12
let loff = lat_off*1e12
echo "tap_steps_ps: $&sp"
echo "latency_on_ps: $&lon"
echo "latency_off_ps: $&loff"
echo "comb: the last edge came $&margin ps before the end of the run"
echo "period1_ps = $&p1"
echo "period2_ps = $&p2"
echo "period3_ps = $&p3"
echo "period4_ps = $&p4"
echo "duty1_pct = $&u1"
echo "duty2_pct = $&u2"
echo "duty3_pct = $&u3"
echo "duty4_pct = $&u4"
echo "duty_pct = $&duty_pct"
echo "period_pp_ps = $&period_pp_ps"
echo "dline_ps = $&dline_ps"
echo "dline_err_ps = $&dline_err_ps"
echo "vc_mv = $&vc_mv"
echo "band = $&band"
echo "phases = $&phase"
echo "sim_ns = $&sim_ns"
echo "comb_idd_ma = $&comb_idd_ma"
echo "outbuf_idd_ma = $&outbuf_idd_ma"
echo "idd_ma = $&idd_ma"

* CPU seconds of the run, after its parse
rusage time
rusage traniter
.endc

.end
