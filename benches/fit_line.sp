fit line: tap 0 to tap 8 delay at a list of band and vc points
* ---------------------------------------------------------------------------
* fit_line.sp : tuning curve points for the model fit
* ---------------------------------------------------------------------------
* A template: benches/fit.py fills the fields between @ signs. One transient
* walks through the points by PWL, as the line bench does. Each point owns
* @SLOT@ reference cycles, and its first falling reference edge is measured
* from the taps that fit.py reads back from the data file. The phase-step
* run holds one point and takes its forwarded clock from fit.py.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/vcdl.spice

.param fref = @FREF@
.include @REFSRC@
Xrx refp refn rxp rxn vbn vdd 0 rx

* KLU: Sparse took twice as long with the line bench's loads at -40 C.
.options @OPTIONS@

* supply
Vdd vdd 0 dc {vdd}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ============================================================================
* Controls, PWL from fit.py
* ============================================================================

Vvcp vcp   0 pwl(@PWL_VCP@)
Vvcn vcn   0 pwl(@PWL_VCN@)
Vb0  band0 0 pwl(@PWL_B0@)
Vb1  band1 0 pwl(@PWL_B1@)
Vb2  band2 0 pwl(@PWL_B2@)

* ============================================================================
* Line and tap loads
* ============================================================================
* Every tap drives the real combiner and the sampler's input side of the comb
* bench's tap loads, as in the top level.

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

.include @ROOT@/benches/taploads.inc
Vlo  vdd_lo 0 dc {vdd_lo}
Xtl tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo 0 taploads

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(tap8p) v(tap8n)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(tap8p) v(tap8n)
echo "fit_line done"
.endc

.end
