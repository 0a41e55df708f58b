andmis bench: AND skew of the four combiner gates, for mismatch samples
* ---------------------------------------------------------------------------
* andmis.sp : d_B - d_A of every combiner AND at a 125 ps step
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

* band 1 at vc = 0 gives about a 125 ps step at tt, as in the comb_and bench
Vvcp vcp   0 dc 1.2
Vvcn vcn   0 dc 1.2
Vb0  band0 0 dc {vdd_lo}
Vb1  band1 0 dc 0
Vb2  band2 0 dc 0

* ============================================================================
* Line, combiner and tap loads
* ============================================================================
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

* stand-in for the sampler's input buffers, as in the line bench
.subckt andmis_bufload tp tn vbn vdd vss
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
.ends andmis_bufload

XL0 tap0p tap0n vbn vdd 0 andmis_bufload
XL1 tap1p tap1n vbn vdd 0 andmis_bufload
XL2 tap2p tap2n vbn vdd 0 andmis_bufload
XL3 tap3p tap3n vbn vdd 0 andmis_bufload
XL4 tap4p tap4n vbn vdd 0 andmis_bufload
XL5 tap5p tap5n vbn vdd 0 andmis_bufload
XL6 tap6p tap6n vbn vdd 0 andmis_bufload
XL7 tap7p tap7n vbn vdd 0 andmis_bufload
XL8 tap8p tap8n vbn vdd 0 andmis_bufload
XL9 tap9p tap9n vbn vdd 0 andmis_bufload

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(xcomb.and0p) v(xcomb.and0n) v(xcomb.and1p) v(xcomb.and1n)
+ v(xcomb.and2p) v(xcomb.and2n) v(xcomb.and3p) v(xcomb.and3n)

* ---- transient: the second reference cycle ----
let tmax = 2.5p
let tfrom = ref_td_s + 0.75*tref_s
let tstop = ref_td_s + 2.2*tref_s
tran $&tmax $&tstop 0 $&tmax

* ---- gate k: tap 2k rising turns it on, tap 2k+1 rising turns it off ----
let va0 = v(tap0p) - v(tap0n)
let vb0 = v(tap1p) - v(tap1n)
let vo0 = v(xcomb.and0p) - v(xcomb.and0n)
let va1 = v(tap2p) - v(tap2n)
let vb1 = v(tap3p) - v(tap3n)
let vo1 = v(xcomb.and1p) - v(xcomb.and1n)
let va2 = v(tap4p) - v(tap4n)
let vb2 = v(tap5p) - v(tap5n)
let vo2 = v(xcomb.and2p) - v(xcomb.and2n)
let va3 = v(tap6p) - v(tap6n)
let vb3 = v(tap7p) - v(tap7n)
let vo3 = v(xcomb.and3p) - v(xcomb.and3n)

let skew = vector(4)
let step = vector(4)
let bad = 0
let tstart = tfrom
foreach k 0 1 2 3
  let ta = -1
  let tb = -1
  let tor = -1
  let tof = -1
  meas tran ta when va$k=0 rise=1 from=$&tstart
  meas tran tb when vb$k=0 rise=1 from=$&ta
  meas tran tor when vo$k=0 rise=1 from=$&ta
  meas tran tof when vo$k=0 fall=1 from=$&tor
  let d_a = (tor - ta)*1e12
  let d_b = (tof - tb)*1e12
  let skew[$k] = d_b - d_a
  let step[$k] = (tb - ta)*1e12
  if ta < tstart | tb < ta | tor < ta | tof < tor | d_a < 1 | d_a > 100 | d_b < 1 | d_b > 100
    let bad = bad + 1
    let skew[$k] = 999
  end
  let tstart = tb
end
if bad > 0
  echo "andmis: $&bad gates lost an edge; their skews are forced to fail"
end

* ---- figures ----
let s = skew[0]
echo "skew0_ps = $&s"
let s = skew[1]
echo "skew1_ps = $&s"
let s = skew[2]
echo "skew2_ps = $&s"
let s = skew[3]
echo "skew3_ps = $&s"
let s = mean(step)
echo "tap_step_ps = $&s"
.endc

.end
