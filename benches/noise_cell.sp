noise cell: output noise of one delay cell at held inputs
* ---------------------------------------------------------------------------
* noise_cell.sp : delay cell noise at its switching bias points
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs. The
* inputs are held by the bench so that only the cell's own devices and its
* loads' input devices are heard at the output.

.include @HEADER@
.include @NETLIST@

* supplies and bias
Vdd  vdd  0 dc {vdd}
Vddl vddl 0 dc {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias
* Shunt for the cell's own noise: noise_sources.py raises it to 1 F for a
* second pass, which takes every noise on vbn, shared by the whole line,
* out of the jitter band and leaves the operating point as it was.
Cquiet vbn 0 1e-21       ; 1 zF: unheard below 100 THz until raised

* controls at the lock point
Vvcp vcp   0 dc @VCP@
Vvcn vcn   0 dc @VCN@
Vb0  band0 0 dc @BAND0@
Vb1  band1 0 dc @BAND1@
Vb2  band2 0 dc @BAND2@

* held input, at the tap common mode
Vinp inp 0 dc @VIN_CM@
Vinn inn 0 dc @VIN_CM@

* cell under test and its next cell
Xdut inp inn outp outn vcp vcn band0 band1 band2 vbn vddl 0 dcell
Xnext outp outn nextp nextn vcp vcn band0 band1 band2 vbn vddl 0 dcell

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

XLo outp outn vbn vdd 0 noise_bufload
XLn nextp nextn vbn vdd 0 noise_bufload
XWop outp 0 cparasitic c=20f
XWon outn 0 cparasitic c=20f
XWnp nextp 0 cparasitic c=20f
XWnn nextn 0 cparasitic c=20f

* the combiner AND input of the tap, its other input held
Vbp bp 0 dc @VIN_CM@
Vbn bn 0 dc @VIN_CM@
Xand outp outn bp bn andp andn vbn vdd 0 comb_and
XCap andp 0 cparasitic c=10f
XCan andn 0 cparasitic c=10f

* ============================================================================
* Probe
* ============================================================================
* The noise is referred to this source, +1 A into outp and -1 A out of outn,
* which gives the differential noise current of the kick deck.
Iz outn outp dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
echo "noise_cell_done = 1"
.endc

.end
