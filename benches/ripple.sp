ripple bench: output period spread under 10 MHz supply ripple, vc held
* ---------------------------------------------------------------------------
* ripple.sp : output period spread under 10 MHz supply ripple
* ---------------------------------------------------------------------------

.param fref = 1e9
.param ripple_pk = 20m
.param ripple_f = 10meg
.include benches/refclk.inc
.include circuits/vcdl.spice
.include benches/taploads.inc

* sparse solver, as in the comb bench
.option sparse

.csparam tref = {1/fref}
.csparam target = {1/fref}
.csparam ref_td_s = {ref_td}
.csparam vlogic = {vdd_lo}
.csparam vsupply = {vdd}
.csparam rip_pk = {ripple_pk}
.csparam rip_f = {ripple_f}

* ============================================================================
* Supplies, bias and line
* ============================================================================
* The ripple source stays at zero until vc is found, and is then started at
* phase 0. Receiver, bias, line, combiner, buffer and tap loads all share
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

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

* ============================================================================
* Combiner, output buffer and tap loads
* ============================================================================
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCl outp outn cap_cmim w=6.3u l=6.3u

Xload tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo 0 taploads

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap8p) v(tap8n) v(outp) v(outn) v(vdd)

* ============================================================================
* Ideal loop, as in the comb bench
* ============================================================================
* The loop runs inside one transient from one DC point, paused after each
* measured edge, because with KLU separate DC points for each vc step failed
* now and then at the slow corner. At each pause vc takes a Newton step (guessed
* gain) or a secant step (two edges in one band), and the next edge measured
* is the first to enter the line once vc has settled. Edge 1 leaves the DC
* point about 17 ps long and is never used, and edge 2 only probes. Every
* later edge is held through the next tap 0 edge, so the first one within
* 0.4 ps of the target ends the loop.
*
* After a vc step the delay settles as 0.4 dD exp(-t / 0.41 ns) at tt (a
* 25 ps step left 1.1 ps after 0.9 ns and 0.1 ps after 1.9 ns). The wait is
* sized for 0.15 ps left over, with tau taken as 0.45 ns for the slow corner.

* start point at each corner, told apart by its supply
* The band and vc gave one period in this bench. gain_guess is the relative
* line gain (dD/dvc)/D there.
let code = 1
let vc = 0.056
let gain_guess = 0.5
if tref > 1.1e-9
  let code = 5
  let vc = -0.019
end
if vsupply < 2.45
  let gain_guess = 0.42
  let code = 0
  let vc = -0.23
  if tref > 1.1e-9
    let code = 2
    let vc = -0.024
  end
end
if vsupply > 2.55
  let gain_guess = 0.52
  let code = 4
  let vc = 0.016
  if tref > 1.1e-9
    let code = 7
    let vc = 0.151
  end
end
let vc = vc + (target - tref)/(gain_guess*target)
let b0 = (code % 2)*vlogic
let b1 = (floor(code/2) % 2)*vlogic
let b2 = (floor(code/4) % 2)*vlogic
alter vb0 dc = $&b0
alter vb1 dc = $&b1
alter vb2 dc = $&b2

let band_vc = 0.19
let tau_settle = 0.45e-9
let left_over = 0.15e-12
let tstep = 5e-12
let tlimit = ref_td_s + 30*tref + 1/rip_f + 10e-9

* The DC point is found at vc = 0 and vc takes its start value 5 ps into the
* run. At the slow corner KLU's gmin stepping failed at vc = -0.21 and
* -0.04 V but never at 0.
let edge = 2
let tstart = 5e-12
stop when time = $&tstart
tran $&tstep $&tlimit 0 $&tstep
let vp = 1.2 + vc/2
let vn = 1.2 - vc/2
alter vvcp dc = $&vp
alter vvcn dc = $&vn
let tpause = ref_td_s + 0.2e-9 + tref + target
stop when time = $&tpause
resume

let paired = 0
let done = 0
let bad = 0
let phase = 0
let gain = 0
let vc_last = 0
let d_last = 0
let dline = 0
while phase < 8
  let phase = phase + 1

  * ---- this phase's edge at tap 0 and tap 8 ----
  * Tap 8 is searched from half a period after tap 0, past the edge before.
  let d0 = v(tap0p) - v(tap0n)
  let d8 = v(tap8p) - v(tap8n)
  let tfrom = ref_td_s + (edge - 1)*tref
  let ta = -1
  meas tran ta when d0=0 rise=1 from=$&tfrom
  let tsearch = ta + 0.5*target
  let tnow = time[length(time) - 1]
  let d8low = 1
  meas tran d8low min d8 from=$&tsearch
  let d8end = d8[length(d8) - 1]
  if d8low > -0.02 | d8end < 0.02
    if tnow - ta > 1.5*target | tnow > tlimit - tref
      echo "ripple: no tap 8 edge after tap 0 at $&ta"
      let bad = bad + 1
      break
    end
    let tpause = tnow + 0.1*tref
    stop when time = $&tpause
    resume
    let phase = phase - 1
    continue
  end
  let tb = -1
  meas tran tb when d8=0 rise=1 from=$&tsearch
  let dline = tb - ta
  if ta < tfrom | dline < 0.5*target | dline > 1.5*target
    echo "ripple: edge $&edge lost"
    let bad = bad + 1
    break
  end
  let err = dline - target
  let dps = dline*1e12
  echo "ripple: phase $&phase edge $&edge band $&code vc $&vc dline $&dps ps"
  if phase > 1 & abs(err) < 0.4e-12
    let done = 1
    break
  end

  * ---- next vc: Newton, secant within one band, or a band step ----
  * Edge 2 still carries up to 0.6 ps of the DC start, and two edges under
  * 3 ps apart give a noisy slope, so neither enters a secant.
  let gain = gain_guess*dline
  if paired > 0 & abs(dline - d_last) > 3e-12
    let gain = (dline - d_last)/(vc - vc_last)
  end
  let vc_next = vc - err/gain
  if phase > 1
    let vc_last = vc
    let d_last = dline
    let paired = paired + 1
  end
  let step_size = abs(err)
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
      let step_size = 0.2*target
    end
  end
  let vc = vc_next
  let b0 = (code % 2)*vlogic
  let b1 = (floor(code/2) % 2)*vlogic
  let b2 = (floor(code/4) % 2)*vlogic
  let vp = 1.2 + vc/2
  let vn = 1.2 - vc/2
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vvcp dc = $&vp
  alter vvcn dc = $&vn

  * ---- next edge, once vc has settled ----
  let settle = tau_settle*ln(0.4*step_size/left_over)
  if settle < 0.5e-9
    let settle = 0.5e-9
  end
  let lead = ta - tfrom
  let edge = ceil((tnow + settle - ref_td_s - lead)/tref) + 1
  let tnext = ref_td_s + (edge - 1)*tref + lead
  let tpause = tnext + tref + 0.18e-9
  stop when time = $&tpause
  resume
end
if done = 0
  let bad = bad + 1
  echo "ripple: the loop did not hold the line within 0.4 ps"
end
let dline_err = dline - target
rusage time

* ============================================================================
* Ripple
* ============================================================================
* The ripple starts at the pause, vc stays where the loop left it, and the
* output periods are taken over one ripple period from 5 ns after the start,
* once the edges then in flight have left the combiner.
let ton = time[length(time) - 1]
alter @vrip[sin] = [ 0 $&rip_pk $&rip_f $&ton 0 ]
let tbegin = ton + 5e-9
let tfinish = tbegin + 1/rip_f
let tpause = tfinish + 0.5*tref
stop when time = $&tpause
resume
let tstop = time[length(time) - 1]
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
