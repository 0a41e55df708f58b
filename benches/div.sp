leodll div: rx and div8, ratio at fref
* ---------------------------------------------------------------------------
* div.sp : rx plus divide-by-8, division ratio and supply current
* ---------------------------------------------------------------------------

.param tref = {1/fref}
.csparam tstep = {tref/50}
.csparam tstop = {170*tref}

* supplies, one source a block for the current figures
Vrx   vdd_rx   0 {vdd}
Vdiv  vdd_div  0 {vdd}
Vload vdd_load 0 {vdd}
Vlo   vdd_lo   0 {vdd_lo}

* tail bias: ideal 100 uA into a unit leg, as docs/blocks.md allows for one block
* TODO: the bias block in place of these three lines
Ibias vdd_load vbn 100u
XQbias vbn vbn ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1u l=7.5u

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

* loads: stand-ins until vcdl and c2c exist
* TODO: the lead cell of vcdl on rxp/rxn, and c2c on divp/divn, in place of these
Xlead rxp rxn vbn vdd_load 0 div_pairload units=6 rload=500
Xlead2 rxp rxn vbn vdd_load 0 div_pairload units=6 rload=500
Xc2c divp divn vbn vdd_load 0 div_pairload units=2 rload=1.5k

* one CML pair with resistor loads: the input load of a cell
.subckt div_pairload inp inn vbn vdd vss units=2 rload=1k
XQa outn inp e vss npn13G2 Nx={units}
XQb outp inn e vss npn13G2 Nx={units}
XRa vdd outn vss rppd w=1u l={rload/260u*1u-0.27u}
XRb vdd outp vss rppd w=1u l={rload/260u*1u-0.27u}
XQt e vbn t vss npn13G2 Nx={units}
XRt t vss vss rppd w={units*1u} l=7.5u
.ends div_pairload

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* input period over 128 cycles, output period over 16, both well after start-up
let tin1 = -1
let tin2 = -1
let tout1 = -1
let tout2 = -1
meas tran tin1 when v(refp,refn)=0 rise=20
meas tran tin2 when v(refp,refn)=0 rise=148
meas tran tout1 when v(divp,divn)=0 rise=3
meas tran tout2 when v(divp,divn)=0 rise=19
let ratio = -1
if tin1 > 0 & tin2 > tin1 & tout1 > 0 & tout2 > tout1
  let ratio = ((tout2 - tout1) / 16) / ((tin2 - tin1) / 128)
else
  echo "div: missing crossings, ratio not measured"
end
echo "ratio = $&ratio"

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
