fit detector: charge per comparison against input phase, pump loaded
* ---------------------------------------------------------------------------
* fit_detector.sp : detector and pump gain for the model fit
* ---------------------------------------------------------------------------
* A template: benches/fit.py fills the fields between @ signs. The feedback
* clock is a copy of the reference whose rising edges take the phase that
* fit.py lists for each cycle, and vc is read once a cycle, before the
* edges, so each difference holds one comparison's charge.

.include @HEADER@
.include @NETLIST@

.param fref = @FREF@
.include @ROOT@/benches/refclk.inc

.option klu rshunt=1e12

* ============================================================================
* Supplies, bias and clocks
* ============================================================================

Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

Vfbp fbsp 0 pwl(@PWL_FBP@)
Vfbn fbsn 0 pwl(@PWL_FBN@)
Rfbp fbsp fbp 50
Rfbn fbsn fbn 50
Xrxf fbp fbn fbxp fbxn vbn vdd 0 rx

* ============================================================================
* Converters, detector, pump and loop capacitors
* ============================================================================

Xc0  rxp rxn c0 vbn vdd vdd_lo 0 c2c
Xc8  fbxp fbxn c8 vbn vdd vdd_lo 0 c2c
XCw0 c0 0 cparasitic c=8f
XCw8 c8 0 cparasitic c=8f
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd
Varm arm 0 pwl(0 0 @TARM@ 0 {@TARM@+30p} {vdd_lo})

Vt0   t0 0 @TRIM0@
Vt1   t1 0 @TRIM1@
Vt2   t2 0 @TRIM2@
Vt3   t3 0 @TRIM3@
Vcal  cal 0 0
Vappr appr 0 0
Vp0   p0 0 0
Vp1   p1 0 0
Vhold hold 0 pwl(0 {vdd_lo} @THOLD@ {vdd_lo} {@THOLD@+30p} 0)
XCP up dn t0 t1 t2 t3 cal appr p0 p1 hold vcp vcn vcm vpre_lo vpre_hi icp vdd vdd_lo 0 cp
XCF vcp vcn 0 cf

.ic v(vcp)=@VCP@ v(vcn)=@VCN@

.control
set num_threads=1
save v(vcp) v(vcn) v(up) v(dn)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(vcp) v(vcn) v(up) v(dn)
echo "fit_detector done"
.endc

.end
