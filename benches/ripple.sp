ripple bench: output period spread under 10 MHz supply ripple, vc held
* ---------------------------------------------------------------------------
* ripple.sp : output period spread under 10 MHz supply ripple
* ---------------------------------------------------------------------------

.param fref = 1e9
.param ripple_pk = 20m
.param ripple_f = 10meg
.include benches/refclk.inc
.include circuits/vcdl.spice
.include benches/tapbuffers.inc

* sparse solver and no plain Newton start, as in the comb bench
.option sparse noopiter

.csparam tref = {1/fref}
.csparam target = {1/fref}
.csparam offset_s = 0
.csparam ref_td_s = {ref_td}
.csparam vlogic = {vdd_lo}
.csparam vsupply = {vdd}
.csparam rip_pk = {ripple_pk}
.csparam rip_f = {ripple_f}

* ============================================================================
* Supplies, bias and line
* ============================================================================
* The ripple source stays at zero until vc is found, and is then started at
* phase 0. Receiver, bias, line, combiner, buffer and tap buffers all share
* the rippled vdd.
Vdd  vdds   0    dc {vdd}
Vrip vdd    vdds dc 0 sin(0 0 {ripple_f} 0 0)
Vlo  vdd_lo 0    dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ideal loop: vc and band, stepped at the pauses of the transient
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
* Combiner, output buffer and tap buffers
* ============================================================================
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCl outp outn cap_cmim w=6.3u l=6.3u

Xload tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo 0 tapbuffers

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap8p) v(tap8n) v(outp) v(outn) v(vdd) v(arm)

* ============================================================================
* Ideal loop, as in the comb bench
* ============================================================================
* The loop runs inside one transient, paused just after each measured edge
* leaves tap 8. The DC point is found at the start vc of the table below,
* which holds the line within 0.05 ps at edge 4 and 0.13 ps at edge 3. Edge 1
* leaves the DC point 17 to 35 ps long and is never used. Edge 2 is still
* long by dc_excess against edge 4 (0.26 to 0.63 ps, and from edge 3 on the
* line drifts by under 0.1 ps a cycle), so it only probes. Within 0.3 ps
* once dc_excess is taken off, edge 3 is measured at the same vc. Otherwise
* vc takes a Newton step (guessed gain) or a secant step (two edges in one
* band), and the edge measured next is the second to enter tap 0 after the
* step. The first measured edge within 0.4 ps of the target ends the loop.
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
  let dc_excess = 0.40e-12
  if tref > 1.1e-9
    let code = 7
    let vc0 = 0.14992
    let vc_per_ps = 0.001496
    let dc_excess = 0.33e-12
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
let tlimit = ref_td_s + 16*tref + 0.8/rip_f + 3e-9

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
    echo "ripple: the transient stopped at $&tnow s, not at its pause at $&tpause s"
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
      echo "ripple: no tap 8 edge after tap 0 at $&ta"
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
      echo "ripple: edge $&edge lost"
      let bad = bad + 1
      break
    end
    let lead = ta - tfrom
    let dps = dline*1e12
    echo "ripple: phase $&phase edge $&edge band $&code vc $&vc dline $&dps ps"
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
          echo "ripple: vc $&vc_next needed in the end band $&code"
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
      echo "ripple: no time left for edge $&edge"
      let bad = bad + 1
      break
    end
    let waits = 0
  end

  * ---- on to the next pause ----
  if tpause < tnow + tstep
    echo "ripple: pause at $&tpause s asked for at $&tnow s"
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
  echo "ripple: the loop did not hold the line within 0.4 ps"
end

let dline_err = dline - target

* ============================================================================
* Ripple
* ============================================================================
* The ripple starts at the pause from phase 0, so the supply takes no step,
* and vc stays where the loop left it. Output periods are taken from 0.2 to
* 0.76 of the ripple period only. That window holds the supply's maximum
* (0.25), its steepest slope (0.5) and its minimum (0.75), and the run ends
* just past the minimum. The supply is symmetric about it, so later periods
* see no new supply level. At slow and fast, with both references, a window
* up to 0.8 gave the same longest and shortest periods.
let ton = time[length(time) - 1]
alter @vrip[sin] = [ 0 $&rip_pk $&rip_f $&ton 0 ]
let tbegin = ton + 0.2/rip_f
let tfinish = ton + 0.76/rip_f

* stop once the first edge past the window is in
let tpause = tfinish + 0.5*tref
let pause_id = pause_id + 1
let arm_lo = pause_id - 0.5
let arm_hi = pause_id + 0.5
alter varm dc = $&pause_id
stop when time ge $&tpause when v(arm) gt $&arm_lo when v(arm) lt $&arm_hi
resume
let tstop = time[length(time) - 1]
if tstop < tpause - 0.1e-12 | tstop > tpause + tstep
  echo "ripple: the transient stopped at $&tstop s, not at its pause at $&tpause s"
  let bad = bad + 1
end
let sim_ns = tstop*1e9
rusage time

* ---- every output period in the window ----
let dout = v(outp) - v(outn)
let count = floor((tfinish - tbegin)/(tref/4)) + 8
let rise = vector(count)
let n = 0
let tn = tbegin
while tn < tfinish
  let tfrom = tn
  if n > 0
    let tfrom = tn + tref/8
  end
  let tn = -1
  meas tran tn when dout=0 rise=1 from=$&tfrom
  if tn < tfrom | n >= count
    let bad = bad + 1
    echo "ripple: output edge $&n missing"
    break
  end
  let rise[n] = tn
  let n = n + 1
end
let period = vector(n - 1)
let k = 0
while k < n - 1
  let period[k] = rise[k+1] - rise[k]
  let k = k + 1
end
let period_pp_ps = (vecmax(period) - vecmin(period))*1e12
let period_max_ps = vecmax(period)*1e12
let period_min_ps = vecmin(period)*1e12
let periods = n - 1
if periods < 0.9*(tfinish - tbegin)/(tref/4)
  let bad = bad + 1
  echo "ripple: only $&periods output periods in the window"
end
if vecmax(period) > 0.3*tref | vecmin(period) < 0.2*tref
  let bad = bad + 1
  echo "ripple: an output period is not a quarter reference period"
end

* ---- the ripple that was applied ----
meas tran vdd_high max v(vdd) from=$&tbegin to=$&tfinish
meas tran vdd_low min v(vdd) from=$&tbegin to=$&tfinish
let ripple_mv_pp = (vdd_high - vdd_low)*1e3
if abs(ripple_mv_pp - 2e3*rip_pk) > 1
  let bad = bad + 1
  echo "ripple: the supply ripple is $&ripple_mv_pp mV pp"
end

let dline_ps = dline*1e12
let dline_err_ps = dline_err*1e12
let vc_mv = vc*1e3
let band = code
if bad > 0
  echo "ripple: $&bad checks failed; figures forced to fail"
  let period_pp_ps = 999
end
echo "period_max_ps = $&period_max_ps"
echo "period_min_ps = $&period_min_ps"
echo "periods = $&periods"
echo "ripple_mv_pp = $&ripple_mv_pp"
echo "dline_ps = $&dline_ps"
echo "dline_err_ps = $&dline_err_ps"
echo "vc_mv = $&vc_mv"
echo "band = $&band"
echo "sim_ns = $&sim_ns"
echo "period_pp_ps = $&period_pp_ps"
.endc

.end
