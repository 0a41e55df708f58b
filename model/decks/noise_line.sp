noise line: the running line with its combiner and output buffer
* ---------------------------------------------------------------------------
* noise_line.sp : running line, combiner and output buffer edges
* ---------------------------------------------------------------------------
* A template: model/noise_sources.py and model/fit.py fill the fields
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

.subckt noise_bufload tp tn vbn vdd vss
XQpa vdd tp ep  vss npn13G2 Nx=1 selft=0
XQpb vdd tn ep  vss npn13G2 Nx=1 selft=0
XQpt ep   vbn ept vss npn13G2 Nx=1 selft=0
XRpt ept  vss vss rppd w=1u l=7.5u
XQfp vdd tp fp  vss npn13G2 Nx=1 selft=0
XQft fp   vbn fpt vss npn13G2 Nx=1 selft=0
XRft fpt  vss vss rppd w=1u l=7.5u
XQfn vdd tn fn  vss npn13G2 Nx=1 selft=0
XQfu fn   vbn fnt vss npn13G2 Nx=1 selft=0
XRfu fnt  vss vss rppd w=1u l=7.5u
XCwp tp   vss cparasitic c=10f
XCwn tn   vss cparasitic c=10f
.ends noise_bufload

XL0 tap0p tap0n vbn vdd 0 noise_bufload
XL1 tap1p tap1n vbn vdd 0 noise_bufload
XL2 tap2p tap2n vbn vdd 0 noise_bufload
XL3 tap3p tap3n vbn vdd 0 noise_bufload
XL4 tap4p tap4n vbn vdd 0 noise_bufload
XL5 tap5p tap5n vbn vdd 0 noise_bufload
XL6 tap6p tap6n vbn vdd 0 noise_bufload
XL7 tap7p tap7n vbn vdd 0 noise_bufload
XL8 tap8p tap8n vbn vdd 0 noise_bufload
XL9 tap9p tap9n vbn vdd 0 noise_bufload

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
