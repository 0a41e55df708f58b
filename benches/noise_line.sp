noise line: the running line with its combiner and output buffer
* ---------------------------------------------------------------------------
* noise_line.sp : running line, combiner and output buffer edges
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py and benches/fit.py fill the fields
* between @ signs. The circuit is the line bench's. The out-of-band truth
* walks it through the band union's two ends by PWL.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/vcdl.spice

.param fref = @FREF@
.include @ROOT@/benches/refclk.inc

* supplies
Vdd  vdd  0 dc {vdd}
Vddl vddl 0 dc {vdd}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* controls
Vvcp vcp   0 pwl(@VCP_PWL@)
Vvcn vcn   0 pwl(@VCN_PWL@)
Vb0  band0 0 pwl(@BAND0_PWL@)
Vb1  band1 0 pwl(@BAND1_PWL@)
Vb2  band2 0 pwl(@BAND2_PWL@)

* line
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vddl 0 vcdl

* ============================================================================
* Tap loads
* ============================================================================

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

.options @OPTIONS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @DATA@ @SAVE@
echo "noise_line_done = 1"
.endc

.end
