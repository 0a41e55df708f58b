tapstep bench: the eight tap steps of the line, for mismatch samples
* ---------------------------------------------------------------------------
* tapstep.sp : tap steps of the loaded line, band 3 at vc = 0
* ---------------------------------------------------------------------------

.param fref = 1e9
.param tref = {1/fref}
.include benches/refclk.inc
.include circuits/vcdl.spice

.csparam tref_s = {tref}
.csparam ref_td_s = {ref_td}

* ============================================================================
* Supplies, bias and controls
* ============================================================================
Vdd  vdd  0 dc {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* band 3 at vc = 0
Vvcp vcp   0 dc 1.2
Vvcn vcn   0 dc 1.2
Vb0  band0 0 dc {vdd_lo}
Vb1  band1 0 dc {vdd_lo}
Vb2  band2 0 dc 0

* ============================================================================
* Line and tap loads
* ============================================================================
* The loads are those of the line bench: the real combiner and output
* buffer, and one sampler input buffer stand-in on every tap.

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

.subckt tapstep_bufload tp tn vbn vdd vss
XQpa vdd tp ep  vss npn13G2 Nx=1 selft=0
XQpb vdd tn ep  vss npn13G2 Nx=1 selft=0
XQpt ep  vbn ept vss npn13G2 Nx=1 selft=0
XRpt ept vss vss rppd w=1u l=7.5u
XQfp vdd tp fp  vss npn13G2 Nx=1 selft=0
XQft fp  vbn fpt vss npn13G2 Nx=1 selft=0
XRft fpt vss vss rppd w=1u l=7.5u
XQfn vdd tn fn  vss npn13G2 Nx=1 selft=0
XQfu fn  vbn fnt vss npn13G2 Nx=1 selft=0
XRfu fnt vss vss rppd w=1u l=7.5u
XCwp tp  vss cparasitic c=10f
XCwn tn  vss cparasitic c=10f
.ends tapstep_bufload

XL0 tap0p tap0n vbn vdd 0 tapstep_bufload
XL1 tap1p tap1n vbn vdd 0 tapstep_bufload
XL2 tap2p tap2n vbn vdd 0 tapstep_bufload
XL3 tap3p tap3n vbn vdd 0 tapstep_bufload
XL4 tap4p tap4n vbn vdd 0 tapstep_bufload
XL5 tap5p tap5n vbn vdd 0 tapstep_bufload
XL6 tap6p tap6n vbn vdd 0 tapstep_bufload
XL7 tap7p tap7n vbn vdd 0 tapstep_bufload
XL8 tap8p tap8n vbn vdd 0 tapstep_bufload
XL9 tap9p tap9n vbn vdd 0 tapstep_bufload

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(tap8p) v(tap8n)

* ---- transient: the second rising reference edge down the line ----
* The first edge leaves the DC point, so the second is the settled one.
let tmax = 5p
let tfrom = ref_td_s + 0.75*tref_s
let tstop = ref_td_s + 2.75*tref_s
tran $&tmax $&tstop 0 $&tmax

let d0 = v(tap0p) - v(tap0n)
let d1 = v(tap1p) - v(tap1n)
let d2 = v(tap2p) - v(tap2n)
let d3 = v(tap3p) - v(tap3n)
let d4 = v(tap4p) - v(tap4n)
let d5 = v(tap5p) - v(tap5n)
let d6 = v(tap6p) - v(tap6n)
let d7 = v(tap7p) - v(tap7n)
let d8 = v(tap8p) - v(tap8n)

* ---- crossings ----
* Each tap is searched from the one before, so a lost edge leaves its -1.
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
let t8 = -1
meas tran t0 when d0=0 rise=1 from=$&tfrom
meas tran t1 when d1=0 rise=1 from=$&t0
meas tran t2 when d2=0 rise=1 from=$&t1
meas tran t3 when d3=0 rise=1 from=$&t2
meas tran t4 when d4=0 rise=1 from=$&t3
meas tran t5 when d5=0 rise=1 from=$&t4
meas tran t6 when d6=0 rise=1 from=$&t5
meas tran t7 when d7=0 rise=1 from=$&t6
meas tran t8 when d8=0 rise=1 from=$&t7

* ---- steps ----
let step = vector(8)
let step[0] = t1 - t0
let step[1] = t2 - t1
let step[2] = t3 - t2
let step[3] = t4 - t3
let step[4] = t5 - t4
let step[5] = t6 - t5
let step[6] = t7 - t6
let step[7] = t8 - t7
let step = step*1e12
let tlate = tfrom + 0.5*tref_s
let bad = 0
if t0 < tfrom | t0 > tlate | t8 > tstop
  let bad = 1
end
if vecmin(step) < 40 | vecmax(step) > 400
  let bad = 1
end

let dline_ps = (t8 - t0)*1e12
let step_mean = mean(step)
let dev = step - step_mean
let step_rms_ps = sqrt(mean(dev*dev)*8/7)
let step_dev_ps = vecmax(abs(dev))
* A constant failure value would pass a sigma row, so a lost edge voids the
* run instead: the undefined vector below is an ngspice error.
if bad = 1
  echo "tapstep: a tap edge is missing or out of its window; the run is void"
  let step = tap_edge_missing
end

* ---- figures ----
let s = step[0]
echo "step1_ps = $&s"
let s = step[1]
echo "step2_ps = $&s"
let s = step[2]
echo "step3_ps = $&s"
let s = step[3]
echo "step4_ps = $&s"
let s = step[4]
echo "step5_ps = $&s"
let s = step[5]
echo "step6_ps = $&s"
let s = step[6]
echo "step7_ps = $&s"
let s = step[7]
echo "step8_ps = $&s"
echo "step_rms_ps = $&step_rms_ps"
echo "step_dev_ps = $&step_dev_ps"
echo "dline_ps = $&dline_ps"
.endc

.end
