leodll div: rx and div8, ratio at fref
* ---------------------------------------------------------------------------
* div.sp : rx plus divide-by-8, division ratio and supply current
* ---------------------------------------------------------------------------

.param tref = {1/fref}
* at most 10 ps a step: at 40 ps the npn13G2 models stall trap at the slow corner
.csparam tstep = {min(tref/50, 10p)}
.csparam tsettle = {24*tref}
.csparam tstop = {190*tref}
.csparam vlo_half = {vdd_lo/2}

* supplies, one source a block for the current figures
Vrx   vdd_rx   0 {vdd}
Vdiv  vdd_div  0 {vdd}
Vload vdd_load 0 {vdd}
Vlo   vdd_lo   0 {vdd_lo}

* tail bias: ideal 100 uA into a unit leg, as doc/blocks.md allows for one block
* TODO: the bias block in place of these four lines
Ibias vdd_load nref 100u
XQbias nref vbn ebias 0 npn13G2 Nx=1 selft=0
XRbias ebias 0 0 rppd w=1u l=7.5u
XQhelp vdd_load nref vbn 0 npn13G2 Nx=1 selft=0    ; beta helper: the tails' base current is near 1 %
XCref nref 0 cap_cmim w=8u l=8u              ; helper loop compensation
XCvbn vbn 0 cap_cmim w=26u l=26u             ; 1 pF line decoupling
XRhelp vbn 0 0 rppd w=1u l=38u               ; 50 uA standing current: the helper alone stalls the time step

* reference: 50 ohm a side, 30 ps edges; 600 mV pp open circuit gives 300 mV pp diff at the pins
Vsp srcp 0 pulse({1.9-0.15} {1.9+0.15} 0.2n 30p 30p {tref/2-30p} {tref})
Vsn srcn 0 pulse({1.9+0.15} {1.9-0.15} 0.2n 30p 30p {tref/2-30p} {tref})
Rsp srcp refp 50
Rsn srcn refn 50
Cpadp refp 0 50f                     ; pad and protection
Cpadn refn 0 50f

* device under test
Xrx  refp refn rxp rxn vbn vdd_rx 0 rx
Xdiv rxp rxn divp divn vbn vdd_div 0 div8

* loads: the converter, and a stand-in for the lead cell of vcdl (its fast pair and pre-buffer)
* TODO: the lead cell of vcdl on rxp/rxn in place of the two pairs, once dcell is complete
Xc2c divp divn clk_div vbn vdd_load vdd_lo 0 c2c
XCclk clk_div 0 cparasitic c=10f            ; route to the logic
Xfast rxp rxn vbn vdd_load 0 div_pairload units=8 rload=375
Xpre rxp rxn vbn vdd_load 0 div_pairload units=3 rload=1k

* one-emitter CML pair with resistor loads: the input of a cell
.subckt div_pairload inp inn vbn vdd vss units=2 rload=1k
XQa outn inp e vss npn13G2 Nx=1 selft=0
XQb outp inn e vss npn13G2 Nx=1 selft=0
XRa vdd outn vss rppd w=1u l={rload/260*1u-0.27u}
XRb vdd outp vss rppd w=1u l={rload/260*1u-0.27u}
XQt e vbn t vss npn13G2 Nx={units} selft=0
XRt t vss vss rppd w={units*1u} l=7.5u
.ends div_pairload

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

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
