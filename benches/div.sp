leodll div: rx and div8, ratio at fref
* ---------------------------------------------------------------------------
* div.sp : rx plus divide-by-8, division ratio and supply current
* ---------------------------------------------------------------------------

.param tref = {1/fref}
* at most 10 ps a step: at 40 ps the npn13G2 models stall trap at the slow corner
.csparam tstep = {min(tref/50, 10p)}
.csparam tsettle = {24*tref}
* The last edge read, the 17th clk_div rise after tsettle, comes at most 160
* input cycles in, so the run stops one output period after that.
.csparam tstop = {168*tref}
.csparam vlo_half = {vdd_lo/2}

.include benches/refclk.inc

* supplies, one source a block for the current figures
Vrx   vdd      0 {vdd}
Vdiv  vdd_div  0 {vdd}
Vload vdd_load 0 {vdd}
Vlo   vdd_lo   0 {vdd_lo}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd_load 0 bias

* pad and protection
Cpadp refp 0 50f
Cpadn refn 0 50f

* device under test
* the IP's reset: low at the DC point, released after two reference cycles
Vrst rst_n 0 pwl(0 0 {2*tref} 0 {2*tref+30p} {vdd_lo})
Xdiv rxp rxn divp divn rst_n vbn vdd_div vdd_lo 0 div8

* loads: the converter, and the lead cell of the line at vc = 0 in band 0
Xc2c divp divn clk_div vbn vdd_load vdd_lo 0 c2c
XCclk clk_div 0 cparasitic c=10f
Xlead rxp rxn lead_p lead_n vcm vcm 0 0 0 vbn vdd_load 0 dcell
XClp lead_p 0 cparasitic c=20f
XCln lead_n 0 cparasitic c=20f

.control
set num_threads=1

tran $&tstep $&tstop 0 $&tstep

* DC state, reset held: smallest |qp - qn| over the six latches
* The transient's first point is its DC point, so no separate op is run.
let balance = vector(6)
let balance[0] = abs(v(xdiv.xs1.mp)[0] - v(xdiv.xs1.mn)[0])
let balance[1] = abs(v(xdiv.q1p)[0] - v(xdiv.q1n)[0])
let balance[2] = abs(v(xdiv.xs2.mp)[0] - v(xdiv.xs2.mn)[0])
let balance[3] = abs(v(xdiv.q2p)[0] - v(xdiv.q2n)[0])
let balance[4] = abs(v(xdiv.xs3.mp)[0] - v(xdiv.xs3.mn)[0])
let balance[5] = abs(v(divp)[0] - v(divn)[0])
let latch_balance = 1000 * vecmin(balance)
echo "latch_balance_mv = $&latch_balance"

* input period over 128 cycles, output period over 16, both after three output cycles of start-up
let vin = v(refp) - v(refn)
let vout = v(divp) - v(divn)
let tin1 = -1
let tin2 = -1
let tout1 = -1
let tout2 = -1
meas tran tin1 when vin=0 rise=1 from=$&tsettle
meas tran tin2 when vin=0 rise=129 from=$&tsettle
meas tran tout1 when vout=0 rise=1 from=$&tsettle
meas tran tout2 when vout=0 rise=17 from=$&tsettle
let tclk1 = -1
let tclk2 = -1
meas tran tclk1 when v(clk_div)=vlo_half rise=1 from=$&tsettle
meas tran tclk2 when v(clk_div)=vlo_half rise=17 from=$&tsettle
let ratio = -1
let ratio_cml = -1
if tin1 > 0 & tin2 > tin1 & tout1 > 0 & tout2 > tout1
  let ratio_cml = ((tout2 - tout1) / 16) / ((tin2 - tin1) / 128)
else
  echo "div: missing divp-divn crossings"
end
if tin1 > 0 & tin2 > tin1 & tclk1 > 0 & tclk2 > tclk1
  let ratio = ((tclk2 - tclk1) / 16) / ((tin2 - tin1) / 128)
else
  echo "div: missing clk_div edges"
end
echo "ratio = $&ratio"
echo "ratio_cml = $&ratio_cml"

* supply current over the same 16 output cycles
let irx = -1
let idiv = -1
meas tran irx avg i(vrx) from=$&tout1 to=$&tout2
meas tran idiv avg i(vdiv) from=$&tout1 to=$&tout2
let idd_ma = -1000 * (irx + idiv)
let rx_ma = -1000 * irx
let div_ma = -1000 * idiv
echo "idd_ma = $&idd_ma"
echo "rx_ma = $&rx_ma"
echo "div_ma = $&div_ma"

* output levels
meas tran divp_hi max v(divp) from=$&tout1 to=$&tout2
meas tran divp_lo min v(divp) from=$&tout1 to=$&tout2
meas tran rxp_hi max v(rxp) from=$&tout1 to=$&tout2
meas tran rxp_lo min v(rxp) from=$&tout1 to=$&tout2
echo "divp_hi_v = $&divp_hi"
echo "divp_lo_v = $&divp_lo"
echo "rxp_hi_v = $&rxp_hi"
echo "rxp_lo_v = $&rxp_lo"
.endc
.end
