leodll rxidle: far die off, then reference stop and return
* ---------------------------------------------------------------------------
* rxidle.sp : static divider at 0 V input, ref_ok drop and return
* ---------------------------------------------------------------------------

.param fref = 1e9
.param tref = {1/fref}
.include benches/refclk.inc

* Far die off: both pins at the common mode. The deck's last .param wins,
* so this holds the included source at zero swing for the DC point; the
* control section then turns both sources into one schedule by alter.
.param ref_pp = 0
.param run_pp = 0.4

* at most 10 ps a step: at 40 ps the npn13G2 models stall trap at the slow corner
.csparam tstep = {min(tref/50, 10p)}
.csparam tref_s = {tref}
.csparam ref_lo = {ref_cm-run_pp/2}
.csparam ref_hi = {ref_cm+run_pp/2}
.csparam ref_tr_s = {ref_tr}
.csparam ref_td_s = {ref_td}
.csparam vlo_half = {vdd_lo/2}

* The DC point of this deck is sensitive to its solver settings: with no
* option, gmin and source stepping found none at the slow and fast corners
* once the divider latches took their built-in offset, and no setting tried
* solved every DC state at every corner ("leodll design failures", section 6.5). The
* deck therefore solves one DC point, with both pins at the common mode. With
* the divider held in reset its latches' upper emitters carry no current at
* DC, and KLU's gmin stepping stalled at tt; the default solver finds the point
* ("leodll design failures", section 19).
.option rshunt=1e12 gmin=1e-11

* The converter's bridge node starts at this deck's tt value. Without it the
* slow DC point was found or lost with unrelated sizes (an output nmos of 2.6
* to 3.2 um failed only from 2.8 to 2.9 um), though the point exists and the
* bridge's sink stays active there (Vce 0.21 V).
.nodeset v(xc2c.x)=0.466

* supplies and bias
Vdd vdd    0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* pad and protection
Cpadp refp 0 50f
Cpadn refn 0 50f

* blocks
* the IP's reset: low at the DC point, released at 20 ns, before edges are counted
Vrst rst_n 0 pwl(0 0 20n 0 20.03n {vdd_lo})
Xdiv rxp rxn divp divn rst_n vbn vdd vdd_lo 0 div8
Xc2c divp divn clk_div vbn vdd vdd_lo 0 c2c
Xdet clk_div ref_ok vbn vdd vdd_lo 0 refdet
XCclk clk_div 0 cparasitic c=10f
XCok  ref_ok 0 cparasitic c=5f

* loads: the lead cell of the line, at vc = 0 in band 0, and the logic's input
Xlead rxp rxn lead_p lead_n vcm vcm 0 0 0 vbn vdd 0 dcell
XClp lead_p 0 cparasitic c=20f
XCln lead_n 0 cparasitic c=20f
XMlon okb ref_ok 0 0           sg13_lv_nmos w=0.74u l=0.13u
XMlop okb ref_ok vdd_lo vdd_lo sg13_lv_pmos w=1.12u l=0.13u

* A second detector on a static mid-rail clock shows that its DC state does
* not depend on where a stopped converter leaves clk. Only the DC point reads
* it, so the control section sets mid_det = 0 and resets before the transient.
.param mid_det = 1
.if (mid_det == 1)
Vmid ck_mid 0 {vdd_lo/2}
Xdet_mid ck_mid ok_mid vbn vdd vdd_lo 0 refdet
.endif

.control
set num_threads=1

* ---- DC point ----
op
let ref_ok_dc_v = v(ref_ok)
let mid_ok_dc_v = v(ok_mid)
let vt_dc_v = v(xdet.vt)
set okdc = "$&ref_ok_dc_v"
set middc = "$&mid_ok_dc_v"
set vtdc = "$&vt_dc_v"
setplot const
destroy all
echo "ref_ok_dc_v = $okdc"
echo "mid_ok_dc_v = $middc"
echo "vt_dc_v = $vtdc"
alterparam mid_det = 0
reset

* ---- one transient, three parts ----
* The DC point is solved once, with both pins at the common mode. A fresh DC
* point with the pins at -0.4 V failed at the fast corner, so the reference's
* runs and stops follow in the same transient, on one piecewise-linear
* schedule a side:
*   part 1, 0 to 400 ns: far die off, both pins at the common mode;
*   part 2, from tstart: 64 reference cycles, then the reference stops low;
*   part 3, from tback, 350 ns after the stop: the reference returns.
let t1end = 400n
let tstart = t1end + 1n
let ncyc = 64
let tcut = tstart + ncyc*tref_s
let tback = tcut + 350n
let nback = 60
let tend = tback + nback*tref_s
let trun = tcut - 5n
let half = 0.5*tref_s
* points: the common mode, the step to the low level, then 4 a cycle
let npt = 4 + 4*(ncyc + nback)
let tv = vector(npt)
let lv = vector(npt)
let tv[0] = 0
let lv[0] = 0
let tv[1] = t1end
let lv[1] = 0
let tv[2] = t1end + ref_tr_s
let lv[2] = -1
let tv[3] = tend + 1n
let lv[3] = -1
let k = 0
let i = 3
while k < ncyc + nback
  let t0 = tstart + k*tref_s
  if k >= ncyc
    let t0 = tback + (k - ncyc)*tref_s
  end
  let tv[i] = t0
  let lv[i] = -1
  let tv[i+1] = t0 + ref_tr_s
  let lv[i+1] = 1
  let tv[i+2] = t0 + half
  let lv[i+2] = 1
  let tv[i+3] = t0 + half + ref_tr_s
  let lv[i+3] = -1
  let i = i + 4
  let k = k + 1
end
let tv[i] = tend + 1n
let lv[i] = -1
let swing = 0.5*(ref_hi - ref_lo)
let cm = 0.5*(ref_hi + ref_lo)
let pwp = vector(2*npt)
let pwn = vector(2*npt)
let k = 0
while k < npt
  let pwp[2*k] = tv[k]
  let pwn[2*k] = tv[k]
  let pwp[2*k+1] = cm + swing*lv[k]
  let pwn[2*k+1] = cm - swing*lv[k]
  let k = k + 1
end
alter @vrefp[pwl] = pwp
alter @vrefn[pwl] = pwn
* Steps stay at 10 ps: at 100 ps trap stalls at the receiver's input pair at
* 125 C even with nothing switching.
tran $&tstep $&tend 0 $&tstep
let vout = v(divp) - v(divn)
let vin = v(refp) - v(refn)

* ---- part 1: far die off ----
* Any start-up edge of the divider would set ref_ok until a time-out later,
* so edges are counted from 100 ns and ref_ok is read at 390 ns.
* full-swing divider edges: count rises through +0.1 V and falls through -0.1 V
let div_edges = 0
let k = 1
let found = 1
while found > 0 & k <= 200
  let tr = -1
  let tf = -1
  meas tran tr when vout=0.1 rise=$&k from=100n to=$&t1end
  meas tran tf when vout=-0.1 fall=$&k from=100n to=$&t1end
  let found = 0
  if tr > 0
    let div_edges = div_edges + 1
    let found = 1
  end
  if tf > 0
    let div_edges = div_edges + 1
    let found = 1
  end
  let k = k + 1
end
echo "div_edges = $&div_edges"

let vout_abs = abs(vout)
meas tran vout_min min vout_abs from=100n to=$&t1end
let div_static_mv = 1000 * vout_min
echo "div_static_mv = $&div_static_mv"
meas tran vin_end find vin at=390n
let vin_mv = 1000 * vin_end
echo "idle_input_mv = $&vin_mv"
meas tran ref_ok_v find v(ref_ok) at=390n
echo "ref_ok_v = $&ref_ok_v"
meas tran rxp_idle find v(rxp) at=390n
meas tran rxn_idle find v(rxn) at=390n
let rx_idle_mv = 1000 * (rxp_idle - rxn_idle)
echo "rx_idle_mv = $&rx_idle_mv"

* ---- part 2: 64 reference cycles, then the reference stops ----
let ref_ok_run_v = -1
let tlast = -1
let tdrop = -1
meas tran ref_ok_run_v find v(ref_ok) at=$&trun
meas tran tlast when v(clk_div)=vlo_half rise=LAST from=$&tstart to=$&tcut
meas tran tdrop when v(ref_ok)=vlo_half fall=1 from=$&tcut to=$&tback
echo "ref_ok_run_v = $&ref_ok_run_v"
let ref_ok_drop_ns = -1
let ref_ok_timebase_ns = -1
if tdrop > tcut
  let ref_ok_drop_ns = 1e9 * (tdrop - tcut)
else
  echo "rxidle: ref_ok never fell after the stop"
end
if tdrop > tcut & tlast > 0
  let ref_ok_timebase_ns = 1e9 * (tdrop - tlast)
end
echo "ref_ok_drop_ns = $&ref_ok_drop_ns"
echo "ref_ok_timebase_ns = $&ref_ok_timebase_ns"

* ---- part 3: the reference returns after a long stop ----
let ok_held = -1
let tup = -1
meas tran ok_held find v(ref_ok) at=$&tback
meas tran tup when v(ref_ok)=vlo_half rise=1 from=$&tback
* 9999 ns, far past the row's 20 ns, stands for a ref_ok that never rose
let ref_ok_back_ns = 9999
if tup > tback & ok_held < vlo_half
  let ref_ok_back_ns = 1e9 * (tup - tback)
else
  echo "rxidle: ref_ok was not low before the return, or never rose after it"
end
echo "ref_ok_back_ns = $&ref_ok_back_ns"
.endc
.end
