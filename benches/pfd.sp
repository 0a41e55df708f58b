pfd bench: converters into the phase-frequency detector
* ==========================================================================
* pfd.sp  PFD reset state, overlap, window, blind time and start rule
* ==========================================================================

.param fref = 1e9
.param tref = {1/fref}
.param dph = 0
.param tarm = 0.5n
.include benches/refclk.inc

* The default sparse solver gives nan for the DC point of the bias block
* and receivers at tt and fast, with or without this block behind them.
* KLU with a 1 Tohm shunt on every node converges at every corner.
.option klu rshunt=1e12

.csparam tref = {tref}
.csparam tcmp = {ref_td+3*tref}
.csparam tread = {ref_td+3.8*tref}
.csparam tstop = {ref_td+3.8*tref+20p}
.csparam tlate = {ref_td+2.8*tref}
.csparam tarm0 = {tarm}

* ==========================================================================
* Supplies, bias and clocks
* ==========================================================================
Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* feedback clock: a copy of the reference source, shifted by dph
Vfbp fbsp 0 pulse({ref_cm-ref_pp/2} {ref_cm+ref_pp/2} {ref_td+dph} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vfbn fbsn 0 pulse({ref_cm+ref_pp/2} {ref_cm-ref_pp/2} {ref_td+dph} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rfbp fbsp fbp 50
Rfbn fbsn fbn 50
Xrxf fbp fbn fbxp fbxn vbn vdd 0 rx

* ==========================================================================
* Converters, routes and detector
* ==========================================================================
Xc0  rxp rxn c0 vbn vdd vdd_lo 0 c2c
Xc8  fbxp fbxn c8 vbn vdd vdd_lo 0 c2c
Xw0  c0 0 cparasitic c=8f
Xw8  c8 0 cparasitic c=8f
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd

* arm from a logic buffer
Varm sarm 0 pwl(0 0 {tarm} 0 {tarm+30p} {vdd_lo})
XMa1 sarmb sarm 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa2 sarmb sarm vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMa3 arm sarmb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa4 arm sarmb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u

* pump inputs: one inverter and its wire on each of up and dn
XMu1 upb up 0 0 sg13_lv_nmos w=1u l=0.13u
XMu2 upb up vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCu  up 0 cparasitic c=5f
XMd1 dnb dn 0 0 sg13_lv_nmos w=1u l=0.13u
XMd2 dnb dn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCd  dn 0 cparasitic c=5f

* win into one logic input
XMw1 winb win 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMw2 winb win vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XCw  win 0 cparasitic c=10f

.control
set num_threads=1
let tcmp = $&tcmp
let tread = $&tread
let tstopw = $&tstop
let tlate = $&tlate
let tstep = $&tref/200

* ==========================================================================
* Reset state with arm low
* ==========================================================================
* Every storage and output node of the detector must sit at a rail.
op
let lo = 0.1*v(vdd_lo)
let hi = 0.9*v(vdd_lo)
let undefined = 0
foreach node up dn win xpfd.a_up xpfd.a_dn xpfd.b_up xpfd.b_dn xpfd.r_up xpfd.r_dn xpfd.fbseen xpfd.fbseenb xpfd.first xpfd.wck xpfd.bothn xpfd.m1 xpfd.m2 xpfd.s1 xpfd.s2
  if v($node) > lo and v($node) < hi
    echo "node $node is at $&v($node) V"
    let undefined = undefined + 1
  end
end
echo "dc_undefined = $&undefined"
destroy all

* ==========================================================================
* Zero phase: overlap and delays
* ==========================================================================
tran $&tstep $&tstopw
let vth = v(vdd_lo)[0]/2
set vths = "$&vth"
let d0 = v(rxp)-v(rxn)
let d8 = v(fbxp)-v(fbxn)
meas tran t_ri when d0=0 rise=1 from=$&tlate
meas tran t_fi when d8=0 rise=1 from=$&tlate
meas tran t_rc when v(c0)=$vths rise=1 from=$&tlate
meas tran t_fc when v(c8)=$vths rise=1 from=$&tlate
meas tran t_ur when v(up)=$vths rise=1 from=$&tlate
meas tran t_dr when v(dn)=$vths rise=1 from=$&tlate
meas tran t_uf when v(up)=$vths fall=1 from=$&tlate
meas tran t_df when v(dn)=$vths fall=1 from=$&tlate
meas tran i_lo avg i(vlo) from=$&tlate to=$&tread
let wv = -1
meas tran wv find v(win) at=$&tread
set win_zero = "$&wv"
let t_arm = 0
meas tran t_arm when v(arm)=$vths rise=1
let tarm_blind = t_rc + 10e-12 - (t_arm - $&tarm0)
set tarmb = "$&tarm_blind"
let first_fall = t_uf
if t_df < t_uf
  let first_fall = t_df
end
let last_rise = t_ur
if t_dr > t_ur
  let last_rise = t_dr
end
let overlap_ps = (first_fall - last_rise)*1e12
let skew_ps = ((t_fi - t_ri) + (t_uf - t_ur) - (t_df - t_dr))*1e12
let pfd_delay_ps = (t_dr - t_rc)*1e12
let ilo_ua = -i_lo*1e6
if t_ri < tlate or t_fi < tlate or t_rc < t_ri or t_fc < t_fi or t_ur < t_fc or t_dr < t_rc or t_uf < t_ur or t_df < t_dr
  let overlap_ps = 9999
  let skew_ps = 9999
  let pfd_delay_ps = 9999
end
echo "overlap_ps = $&overlap_ps"
echo "skew_ps = $&skew_ps"
echo "pfd_delay_ps = $&pfd_delay_ps"
echo "bench_ilo_ua = $&ilo_ua"
destroy all

* ==========================================================================
* Window edges
* ==========================================================================
* win is read late in the cycle of the comparison at tcmp. Each side is a
* bisection between zero phase (in the window) and 100 ps (out of it). A
* side whose win never rises reads 0, and one still in the window at 100 ps
* reads 9999, so each fails its own row; a lost reading voids the run.
* The zero phase step of each side reads win from the zero phase run above,
* which is the same transient.
let w_side = 1
while w_side > -2
  let lo = 0
  let hi = 100e-12*w_side
  let side_ok = 1
  let side_wide = 0
  let side_lost = 0
  let step = 0
  while step < 9
    if step = 0
      let mid = lo
    end
    if step = 1
      let mid = hi
    end
    if step > 1
      let mid = (lo + hi)/2
    end
    if step = 0
      let wv = $win_zero
    else
      alterparam dph = $&mid
      reset
      tran $&tstep $&tstopw
      let wv = -1
      meas tran wv find v(win) at=$&tread
    end
    let inwin = 0
    if wv > $vths
      let inwin = 1
    end
    if wv < -0.5
      let side_lost = 1
    end
    if step = 0 and inwin = 0
      let side_ok = 0
    end
    if step = 1 and inwin = 1
      let side_wide = 1
    end
    if step > 1 and inwin = 1
      let lo = mid
    end
    if step > 1 and inwin = 0
      let hi = mid
    end
    destroy all
    let step = step + 1
  end
  let edge_ps = (lo + hi)/2*1e12
  if side_wide = 1
    let edge_ps = 9999
  end
  if side_ok = 0
    let edge_ps = 0
  end
  if side_lost = 1
    echo "pfd: win was not read at one step of the window search; the run is void"
    let edge_ps = win_reading_lost
  end
  if w_side > 0
    let win_hi_ps = edge_ps
  else
    let win_lo_ps = edge_ps
  end
  let w_side = w_side - 2
end
echo "win_hi_ps = $&win_hi_ps"
echo "win_lo_ps = $&win_lo_ps"

* ==========================================================================
* Blind time
* ==========================================================================
* fb leads ref by tref - x. After arm the first fb edge sets up, ref resets
* it tref - x later, and the next fb comes x after that ref. That fb is taken
* when up follows it within 5 ps of the delay at x = 600 ps, which has
* recovered at every corner. The first edge after arm is not the reference
* because its cell has waited in the armed state for a whole period.
* arm rises at the detector 10 ps after the ref edge ahead of that fb, using
* the converter and arm buffer delays of the zero phase run. The dn cell then
* arms only when that ref falls, so the start foot cannot fire on it. A run
* with a dn pulse before the next ref measures no blind time and counts as
* not taken, which can only lengthen the result.
alterparam tarm = $tarmb
let lo = 20e-12
let hi = 600e-12
let blind_ok = 1
let step = 0
while step < 10
  if step = 0
    let x = hi
  end
  if step = 1
    let x = lo
  end
  if step > 1
    let x = (lo + hi)/2
  end
  alterparam dph = $&x
  reset
  let tstop = tcmp + tref + x + 0.5e-9
  tran $&tstep $&tstop
  let d0 = v(rxp)-v(rxn)
  let d8 = v(fbxp)-v(fbxn)
  let t_u2 = 0
  meas tran t_f1 when d8=0 rise=1 from=$&tlate
  meas tran t_f2 when d8=0 rise=2 from=$&tlate
  meas tran t_u1 when v(up)=$vths rise=1 from=$&tlate
  meas tran t_u2 when v(up)=$vths rise=2 from=$&tlate
  let t_r1 = 1
  let dn_early = 1
  meas tran t_r1 when d0=0 rise=1 from=$&t_f1
  meas tran dn_early max v(dn) from=$&tlate to=$&t_r1
  let delay2 = t_u2 - t_f2
  if step = 0
    set delay_ref = "$&delay2"
  end
  let slip = abs(delay2 - $delay_ref)
  let taken = 0
  if slip < 5e-12 and t_u2 > t_f2 and t_u1 > t_f1 and t_f2 > t_f1 and dn_early < $vths
    let taken = 1
  end
  if step = 0 and taken = 0
    let blind_ok = 0
  end
  if step = 1 and taken = 1
    let blind_ok = 0
  end
  if step > 1 and taken = 1
    let hi = x
  end
  if step > 1 and taken = 0
    let lo = x
  end
  destroy all
  let step = step + 1
end
let blind_ps = hi*1e12
if blind_ok = 0
  let blind_ps = 9999
end
echo "blind_ps = $&blind_ps"

* ==========================================================================
* Acquisition from a short line
* ==========================================================================
* fb 0.6 ns after ref, so 0.4 ns ahead of the next one; arm rises 0.2 ns
* before a ref edge. Net up time over the first four comparisons.
alterparam dph = 0.6n
alterparam tarm = $&tlate
reset
let tstop = tcmp + 5*tref
tran $&tstep $&tstop
meas tran t_rst4 when v(xpfd.r_up)=$vths rise=4 from=$&tlate
let t_end = t_rst4 + 0.25e-9
meas tran q_up integ v(up) from=$&tlate to=$&t_end
meas tran q_dn integ v(dn) from=$&tlate to=$&t_end
let acq_ns = (q_up - q_dn)/v(vdd_lo)[0]*1e9
if t_rst4 < tlate
  let acq_ns = -9999
end
echo "acq_ns = $&acq_ns"
.endc

.end
