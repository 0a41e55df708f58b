leodll rxidle: far die off, then reference stop and return
* ---------------------------------------------------------------------------
* rxidle.sp : static divider at 0 V input, ref_ok drop and return
* ---------------------------------------------------------------------------

.param fref = 1e9
.param tref = {1/fref}
.param tcut = {100*tref+0.95n}
.param tback = {350*tref+0.95n}
* at most 10 ps a step: at 40 ps the npn13G2 models stall trap at the slow corner
.csparam tstep = {min(tref/50, 10p)}
.csparam tcut_s = {tcut}
.csparam tback_s = {tback}
.csparam trun_s = {tcut-10n}
.csparam tend_s = {tback+50n}
.csparam vlo_half = {vdd_lo/2}

* supplies
Vrx   vdd_rx   0 {vdd}
Vdiv  vdd_div  0 {vdd}
Vload vdd_load 0 {vdd}
Vlo   vdd_lo   0 {vdd_lo}

* tail bias: ideal 100 uA into a unit leg, as doc/blocks.md allows for one block
* TODO: the bias block in place of these six lines
Ibias vdd_load nref 100u
XQbias nref vbn ebias 0 npn13G2 Nx=1 selft=0
XRbias ebias 0 0 rppd w=1u l=7.5u
XQhelp vdd_load nref vbn 0 npn13G2 Nx=1 selft=0   ; beta helper: the tails' base current is near 1 %
XCref nref 0 cap_cmim w=8u l=8u
XCvbn vbn 0 cap_cmim w=26u l=26u
XRhelp vbn 0 0 rppd w=1u l=38u

* reference: 50 ohm a side, 30 ps edges, 300 mV pp diff at the pins while enabled.
* Part 1 holds en at 0: both pins sit at 1.9 V. Part 2 gates the clock off
* at tcut and on at tback, both in the middle of a high phase.
Ven en 0 0
Vsq sq 0 pulse(1 -1 0.2n 30p 30p {tref/2-30p} {tref})   ; starts high, as part 1 leaves rx
Vgate gate 0 pwl(0 1 {tcut} 1 {tcut+30p} 0 {tback} 0 {tback+30p} 1)
Bsp srcp 0 v = 1.9 + 0.15 * v(sq) * v(gate) * v(en)
Bsn srcn 0 v = 1.9 - 0.15 * v(sq) * v(gate) * v(en)
Rsp srcp refp 50
Rsn srcn refn 50
Cpadp refp 0 50f                             ; pad and protection
Cpadn refn 0 50f

* blocks
Xrx  refp refn rxp rxn vbn vdd_rx 0 rx
Xdiv rxp rxn divp divn vbn vdd_div 0 div8
Xc2c divp divn clk_div vbn vdd_load vdd_lo 0 c2c
Xdet clk_div ref_ok vbn vdd_load vdd_lo 0 refdet
XCclk clk_div 0 cparasitic c=10f             ; route to the logic
XCok ref_ok 0 cparasitic c=5f

* loads: a stand-in for the lead cell of vcdl, and the logic's input on ref_ok
* TODO: the lead cell of vcdl on rxp/rxn in place of the two pairs, once dcell is complete
Xfast rxp rxn vbn vdd_load 0 rxidle_pairload units=8 rload=375
Xpre rxp rxn vbn vdd_load 0 rxidle_pairload units=3 rload=1k
XMlon okb ref_ok 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMlop okb ref_ok vdd_lo vdd_lo sg13_lv_pmos w=1.12u l=0.13u

* one-emitter CML pair with resistor loads: the input of a cell
.subckt rxidle_pairload inp inn vbn vdd vss units=2 rload=1k
XQa outn inp e vss npn13G2 Nx=1 selft=0
XQb outp inn e vss npn13G2 Nx=1 selft=0
XRa vdd outn vss rppd w=1u l={rload/260*1u-0.27u}
XRb vdd outp vss rppd w=1u l={rload/260*1u-0.27u}
XQt e vbn t vss npn13G2 Nx={units} selft=0
XRt t vss vss rppd w={units*1u} l=7.5u
.ends rxidle_pairload

* power-up state of the first toggle stage: in silicon noise resolves the
* latches, which the simulator's symmetric operating point never does. A
* 100 mV start on one stage is enough; forcing every stage stops the solver.
.ic v(xdiv.q1p)=2.4 v(xdiv.q1n)=2.3

.control
set num_threads=1

* ---- part 1: far die off, 1.2 us ----
* 100 ps steps: nothing switches unless the divider free-runs, which the step control follows
tran 100p 1.2u 0 100p
let vout = v(divp) - v(divn)
let vin = v(refp) - v(refn)

* full-swing divider edges after 200 ns: count rises through +0.1 V and falls through -0.1 V
let div_edges = 0
let k = 1
let found = 1
while found > 0 & k <= 200
  let tr = -1
  let tf = -1
  meas tran tr when vout=0.1 rise=$&k from=200n
  meas tran tf when vout=-0.1 fall=$&k from=200n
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
meas tran vout_min min vout_abs from=200n
let div_static_mv = 1000 * vout_min
echo "div_static_mv = $&div_static_mv"
meas tran vin_end find vin at=1.19u
let vin_mv = 1000 * vin_end
echo "idle_input_mv = $&vin_mv"
meas tran ref_ok_v find v(ref_ok) at=1.19u
echo "ref_ok_v = $&ref_ok_v"
meas tran rxp_idle find v(rxp) at=1.19u
meas tran rxn_idle find v(rxn) at=1.19u
let rx_idle_mv = 1000 * (rxp_idle - rxn_idle)
echo "rx_idle_mv = $&rx_idle_mv"

* ---- part 2: clock runs, stops at tcut, returns at tback ----
alter ven dc = 1
tran $&tstep $&tend_s 0 $&tstep

let ref_ok_run_v = -1
let tlast = -1
let tdrop = -1
let tup = -1
meas tran ref_ok_run_v find v(ref_ok) at=$&trun_s
meas tran tlast when v(clk_div)=vlo_half rise=LAST to=$&tcut_s
meas tran tdrop when v(ref_ok)=vlo_half fall=1 from=$&tcut_s
meas tran tup when v(ref_ok)=vlo_half rise=1 from=$&tback_s
echo "ref_ok_run_v = $&ref_ok_run_v"

let ref_ok_drop_ns = -1
let ref_ok_timebase_ns = -1
let ref_ok_back_ns = -1
if tdrop > tcut_s
  let ref_ok_drop_ns = 1e9 * (tdrop - tcut_s)
else
  echo "rxidle: ref_ok never fell after the stop"
end
if tdrop > tcut_s & tlast > 0
  let ref_ok_timebase_ns = 1e9 * (tdrop - tlast)
end
if tup > tback_s
  let ref_ok_back_ns = 1e9 * (tup - tback_s)
else
  echo "rxidle: ref_ok never rose after the return"
end
echo "ref_ok_drop_ns = $&ref_ok_drop_ns"
echo "ref_ok_timebase_ns = $&ref_ok_timebase_ns"
echo "ref_ok_back_ns = $&ref_ok_back_ns"
.endc
.end
