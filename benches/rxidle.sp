leodll rxidle: far die off, then reference stop and return
* ---------------------------------------------------------------------------
* rxidle.sp : static divider at 0 V input, ref_ok drop and return
* ---------------------------------------------------------------------------

.param fref = 1e9
.param tref = {1/fref}
.include benches/refclk.inc

* Far die off: both pins at the common mode. The deck's last .param wins,
* so this holds the included source at zero swing for the DC point and
* part 1; parts 2 and 3 give it back its swing by alter.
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

* supplies and bias
Vdd vdd    0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* pad and protection
Cpadp refp 0 50f
Cpadn refn 0 50f

* blocks
Xdiv rxp rxn divp divn vbn vdd 0 div8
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
* not depend on where a stopped converter leaves clk.
Vmid ck_mid 0 {vdd_lo/2}
Xdet_mid ck_mid ok_mid vbn vdd vdd_lo 0 refdet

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

* ---- part 1: far die off, 400 ns ----
* Any start-up edge of the divider would set ref_ok until a time-out later,
* so edges are counted from 100 ns and ref_ok is read at 390 ns. Steps stay at 10 ps: at 100 ps trap stalls at
* the receiver's input pair at 125 C even with nothing switching.
tran $&tstep 400n 0 $&tstep
let vout = v(divp) - v(divn)
let vin = v(refp) - v(refn)

* full-swing divider edges after 100 ns: count rises through +0.1 V and falls through -0.1 V
let div_edges = 0
let k = 1
let found = 1
while found > 0 & k <= 200
  let tr = -1
  let tf = -1
  meas tran tr when vout=0.1 rise=$&k from=100n
  meas tran tf when vout=-0.1 fall=$&k from=100n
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
meas tran vout_min min vout_abs from=100n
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
setplot const
let ncyc = 64
let tpw = 0.5*tref_s - ref_tr_s
let tcut = ref_td_s + ncyc*tref_s
let tend = tcut + 250n
let trun = tcut - 5n
alter @vrefp[pulse] = [ $&ref_lo $&ref_hi $&ref_td_s $&ref_tr_s $&ref_tr_s $&tpw $&tref_s $&ncyc ]
alter @vrefn[pulse] = [ $&ref_hi $&ref_lo $&ref_td_s $&ref_tr_s $&ref_tr_s $&tpw $&tref_s $&ncyc ]
tran $&tstep $&tend 0 $&tstep

let ref_ok_run_v = -1
let tlast = -1
let tdrop = -1
meas tran ref_ok_run_v find v(ref_ok) at=$&trun
meas tran tlast when v(clk_div)=vlo_half rise=LAST to=$&tcut
meas tran tdrop when v(ref_ok)=vlo_half fall=1 from=$&tcut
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
* The run starts from the DC point with the clock held. A start-up edge of
* the divider or the converter would set ref_ok, so the clock is held for
* longer than a time-out before tback.
setplot const
let tback = 250n
let tend = tback + 60n
let nrun = 200
alter @vrefp[pulse] = [ $&ref_lo $&ref_hi $&tback $&ref_tr_s $&ref_tr_s $&tpw $&tref_s $&nrun ]
alter @vrefn[pulse] = [ $&ref_hi $&ref_lo $&tback $&ref_tr_s $&ref_tr_s $&tpw $&tref_s $&nrun ]
tran $&tstep $&tend 0 $&tstep

let ok_held = -1
let tup = -1
meas tran ok_held find v(ref_ok) at=$&tback
meas tran tup when v(ref_ok)=vlo_half rise=1 from=$&tback
let ref_ok_back_ns = -1
if tup > tback & ok_held < vlo_half
  let ref_ok_back_ns = 1e9 * (tup - tback)
else
  echo "rxidle: ref_ok was not low before the return, or never rose after it"
end
echo "ref_ok_back_ns = $&ref_ok_back_ns"
.endc
.end
