leodll whole transistor loop
* ---------------------------------------------------------------------------
* loop.sp : whole transistor loop, open or closed
* ---------------------------------------------------------------------------
* A template: benches/loop.py fills the fields between @ signs. The loop starts from its
* own DC operating point with the pump held, arm low and the loop capacitors
* at the start value of vc; hold falls at trel and arm rises one reference
* period later. An open run keeps hold high and arm low throughout.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/vcdl.spice
.include @ROOT@/circuits/leodll.spice

.param fref = @FREF@
.param trel = @TREL@
.param tarm = @TARM@
.param hold_end = @HOLD_END@
.param arm_level = @ARM_LEVEL@

* supplies
Vdd   vdd    0 dc {vdd}
Vddlo vdd_lo 0 dc {vdd_lo}

* forwarded clock
.include @REFSRC@

* band and trim codes
Vb0 band0 0 dc @BAND0@
Vb1 band1 0 dc @BAND1@
Vb2 band2 0 dc @BAND2@
Vt0 trim0 0 dc @TRIM0@
Vt1 trim1 0 dc @TRIM1@
Vt2 trim2 0 dc @TRIM2@
Vt3 trim3 0 dc @TRIM3@

* calibration off, presets released, sampler off
Vcal   cal     0 dc 0
Vappr  appr    0 dc 0
Vp0    preset0 0 dc 0
Vp1    preset1 0 dc 0
Vsen   samp_en 0 dc 0

* hold and arm
Vhold hold 0 pwl(0 {vdd_lo} {trel} {vdd_lo} {trel+30p} {hold_end})
Varm  arm  0 pwl(0 0 {tarm} 0 {tarm+30p} {arm_level})

Xdut refp refn outp outn band0 band1 band2 trim0 trim1 trim2 trim3 cal appr
+ preset0 preset1 hold arm samp_en s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div
+ vcp vcn vdd vdd_lo 0 leodll

* link sampler load
Cload outp outn 60f

* KLU: with the default solver one open run at tt stopped 0.6 ns after the
* third reference edge with "timestep too small"; KLU and a 10 ps step
* both run through. The bench tries its solver settings in turn (1 Tohm
* shunts, a raised gmin, the bias block's own DC point as start values)
* until the whole loop's DC point converges.
.option @OPTIONS@
@NODESET@

* start value of the loop capacitors
.ic v(vcp)=@VCP@ v(vcn)=@VCN@

.control
set num_threads=1
save v(xdut.tap0p) v(xdut.tap0n) v(xdut.tap8p) v(xdut.tap8n) v(vcp) v(vcn) i(vdd) i(vddlo)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@

set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(xdut.tap0p) v(xdut.tap0n) v(xdut.tap8p) v(xdut.tap8n) v(vcp) v(vcn)

* power over the last window
meas tran ivdd avg i(vdd) from=@PFROM@ to=@TSTOP@
meas tran ivddlo avg i(vddlo) from=@PFROM@ to=@TSTOP@
let power_mw = -1e3 * (ivdd * @VDD@ + ivddlo * @VDD_LO@)
echo "power_mw = $&power_mw"
.endc
.end
