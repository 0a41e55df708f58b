noise kick: charge kicks on one delay cell of a short line
* ---------------------------------------------------------------------------
* noise_kick.sp : impulse sensitivity of a delay cell
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs.
* The cell under test (tap 2) sees the loads of a tap of the full line: its
* next cell, a tap buffer, the 20 fF tap wire and one combiner AND input. The
* line is cut after tap 4 to keep the run short.

.include @HEADER@
.include @NETLIST@

.param fref = @FREF@
.include @ROOT@/benches/refclk.inc

* supplies
Vdd  vdd  0 dc {vdd}
Vddl vddl 0 dc {vdd}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* controls, with a small vc step at the end of the run
Vvcp vcp   0 pwl(@VCP_PWL@)
Vvcn vcn   0 pwl(@VCN_PWL@)
Vb0  band0 0 dc @BAND0@
Vb1  band1 0 dc @BAND1@
Vb2  band2 0 dc @BAND2@

* divider on the receiver output, as in the loop, out of reset throughout: its
* latches take their DC state from their load skew, as before the reset was
* built. In reset their upper emitters carry no current, and the DC point failed
* at slow with every solver setting; released after the DC point, its first
* toggles moved the line's edges by up to 58 fs from cycle to cycle at fast.
Vlo  vdd_lo 0 dc {vdd_lo}
Vrst rst_n 0 dc {vdd_lo}
Xdiv rxp rxn divp divn rst_n vbn vdd vdd_lo 0 div8

* short line
Xlead rxp rxn tap0p tap0n vcp vcn band0 band1 band2 vbn vddl 0 dcell
Xd1 tap0p tap0n tap1p tap1n vcp vcn band0 band1 band2 vbn vddl 0 dcell
Xd2 tap1p tap1n tap2p tap2n vcp vcn band0 band1 band2 vbn vddl 0 dcell
Xd3 tap2p tap2n tap3p tap3n vcp vcn band0 band1 band2 vbn vddl 0 dcell
Xd4 tap3p tap3n tap4p tap4n vcp vcn band0 band1 band2 vbn vddl 0 dcell

* ============================================================================
* Tap loads
* ============================================================================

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

XW0p tap0p 0 cparasitic c=20f
XW0n tap0n 0 cparasitic c=20f
XW1p tap1p 0 cparasitic c=20f
XW1n tap1n 0 cparasitic c=20f
XW2p tap2p 0 cparasitic c=20f
XW2n tap2n 0 cparasitic c=20f
XW3p tap3p 0 cparasitic c=20f
XW3n tap3n 0 cparasitic c=20f
XW4p tap4p 0 cparasitic c=20f
XW4n tap4n 0 cparasitic c=20f

* combiner inputs of taps 0 to 3, as AND 0 and AND 1 of the combiner
Xand0 tap0p tap0n tap1n tap1p and0p and0n vbn vdd 0 comb_and
Xand1 tap2p tap2n tap3n tap3p and1p and1n vbn vdd 0 comb_and
XCa0p and0p 0 cparasitic c=10f
XCa0n and0n 0 cparasitic c=10f
XCa1p and1p 0 cparasitic c=10f
XCa1n and1n 0 cparasitic c=10f

* ============================================================================
* Kicks
* ============================================================================
* Each kick puts +q on the positive output and -q on the negative one, the
* pattern of the differential noise current that the noise deck refers to.
Ikick @KICK_N@ @KICK_P@ pwl(@KICK_PWL@)

.options @OPTIONS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @DATA@ @SAVE@
echo "noise_kick_done = 1"
.endc

.end
