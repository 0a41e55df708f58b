leodll whole transistor loop
* ---------------------------------------------------------------------------
* loop.sp : whole transistor loop, open or closed
* ---------------------------------------------------------------------------
* A template: benches/loop.py fills the fields between @ signs. The loop starts
* from its own DC operating point in the start state the sequence gives it: the
* pump held, one preset on, arm low and the divider in reset (rst_n low). That
* state has one DC solution; no node is set by .ic. The divider's reset is
* released half a period in. An open run keeps the preset, hold high and arm
* low throughout. A closed run releases the preset and hold at trel, as the
* sequence's acquire step does from V_min, and arm rises one period later. A
* chord run releases them too but keeps arm low and ramps the line on the
* approach leg, as the trim's approach does. A lock run starts as a closed
* run does, releases the preset half a period in, and the bench charges the
* filter to the settled state until trel, when the pump is released. The settling run of the two-run
* scheme swaps the top level for one with a behavioural line, combiner,
* sampler and divider.

.include @HEADER@
.include @NETLIST@
@TOPLEVEL@

.param fref = @FREF@
.param trel = @TREL@
.param tpre = @TPRE@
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

* calibration off, sampler off
Vcal   cal     0 dc 0

* approach leg: a chord run ramps the line on it from trel, arm low
Vappr  appr    0 pwl(0 0 {trel} 0 {trel+30p} @APPR_END@)
Vsen   samp_en 0 dc 0

* the preset in force at the start, kept by an open run and released by a closed one
Vp0    preset0 0 pwl(0 @PRESET0@ {tpre} @PRESET0@ {tpre+30p} @PRESET0_END@)
Vp1    preset1 0 pwl(0 @PRESET1@ {tpre} @PRESET1@ {tpre+30p} @PRESET1_END@)

* the IP's reset, released half a period in
Vrst   rst_n   0 pwl(0 0 {0.5/fref} 0 {0.5/fref+30p} {vdd_lo})

* hold and arm
Vhold hold 0 pwl(0 {vdd_lo} {trel} {vdd_lo} {trel+30p} {hold_end})
Varm  arm  0 pwl(0 0 {tarm} 0 {tarm+30p} {arm_level})

Xdut refp refn outp outn band0 band1 band2 trim0 trim1 trim2 trim3 cal appr
+ preset0 preset1 hold arm samp_en rst_n s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div
+ vcp vcn vdd vdd_lo 0 @TOP@

* link sampler load
Cload outp outn 60f

@LOCKSET@

* KLU: with the default solver one open run at tt stopped 0.6 ns after the
* third reference edge with "timestep too small"; KLU and a 10 ps step
* both run through. The bench counts the solver settings it needed for the
* DC point (loop.dc_tries, a row at 1): the first should always serve.
.option @OPTIONS@
@NODESET@

.control
set num_threads=1
save @PROBES@ i(vdd) i(vddlo)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@

set wr_singlescale
set wr_vecnames
wrdata @DATA@ @PROBES@

* power over the last window
meas tran ivdd avg i(vdd) from=@PFROM@ to=@TSTOP@
meas tran ivddlo avg i(vddlo) from=@PFROM@ to=@TSTOP@
let power_mw = -1e3 * (ivdd * @VDD@ + ivddlo * @VDD_LO@)
echo "power_mw = $&power_mw"
.endc
.end
