comb_and: symmetric AND skew on the real line's taps
* ----------------------------------------------------------------------------
* comb_and.sp  AND skew, combiner and output buffer supply currents
* ----------------------------------------------------------------------------

.param fref = 1e9
.param tref = {1/fref}
.include benches/refclk.inc
.include circuits/vcdl.spice

.csparam ref_td_s = {ref_td}
.csparam vlogic = {vdd_lo}

* ============================================================================
* Supplies, bias and line
* ============================================================================
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

Vvcp vcp 0 dc 1.2
Vvcn vcn 0 dc 1.2
Vb0 band0 0 dc 0
Vb1 band1 0 dc 0
Vb2 band2 0 dc 0

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

* ============================================================================
* Combiner, buffer and tap loads
* ============================================================================
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vddc 0 comb
Xbuf combp combn outp outn vbn vddb 0 outbuf
XCl outp outn cap_cmim w=6.3u l=6.3u

* stand-in for the sampler's input buffers, as in the line bench
.subckt comb_and_bufload tp tn vbn vdd vss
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
.ends comb_and_bufload

XL0 tap0p tap0n vbn vdd 0 comb_and_bufload
XL1 tap1p tap1n vbn vdd 0 comb_and_bufload
XL2 tap2p tap2n vbn vdd 0 comb_and_bufload
XL3 tap3p tap3n vbn vdd 0 comb_and_bufload
XL4 tap4p tap4n vbn vdd 0 comb_and_bufload
XL5 tap5p tap5n vbn vdd 0 comb_and_bufload
XL6 tap6p tap6n vbn vdd 0 comb_and_bufload
XL7 tap7p tap7n vbn vdd 0 comb_and_bufload
XL8 tap8p tap8n vbn vdd 0 comb_and_bufload
XL9 tap9p tap9n vbn vdd 0 comb_and_bufload

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n)
+ v(xcomb.and0p) v(xcomb.and0n) vddc#branch vddb#branch

* One run a tap step: 125 ps at 1 GHz and 167 ps at 750 MHz. The band and
* vc put the line near one reference period at tt; the step each run got
* is printed beside its skew.
let worst_skew = 0
let failed = 0
foreach run 1 2
  setplot const
  if $run = 1
    let tp = 1e-9
    let code = 1
    let vc = 0
  else
    alterparam fref = 750e6
    reset
    let tp = 1.33333333e-9
    let code = 4
    let vc = 0.1
  end
  let b0 = (code % 2)*vlogic
  let b1 = (floor(code/2) % 2)*vlogic
  let b2 = (floor(code/4) % 2)*vlogic
  let vp = 1.2 + vc/2
  let vn = 1.2 - vc/2
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vvcp dc = $&vp
  alter vvcn dc = $&vn
  let tmax = 2.5p
  let ts = ref_td_s + 0.75*tp
  let tstop = ref_td_s + 1.75*tp
  tran $&tmax $&tstop 0 $&tmax

  * AND 0 on the second reference cycle: tap 0 rising turns it on, tap 1
  * rising turns it off
  let vta = v(tap0p) - v(tap0n)
  let vtb = v(tap1p) - v(tap1n)
  let vand = v(xcomb.and0p) - v(xcomb.and0n)
  let ta = -1
  let tb = -1
  let tor = -1
  let tof = -1
  meas tran ta when vta=0 rise=1 from=$&ts
  meas tran tb when vtb=0 rise=1 from=$&ta
  meas tran tor when vand=0 rise=1 from=$&ta
  meas tran tof when vand=0 fall=1 from=$&tor
  let d_a = (tor - ta)*1e12
  let d_b = (tof - tb)*1e12
  let step = (tb - ta)*1e12
  let skew = d_b - d_a
  if ta < ts | tb < ta | tor < ta | tof < tor | d_a < 1 | d_a > 100 | d_b < 1 | d_b > 100
    let failed = failed + 1
    let skew = 999
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end

  meas tran ic avg i(vddc) from=$&ta to=$&tstop
  meas tran ib avg i(vddb) from=$&ta to=$&tstop
  let comb_ma = -ic*1000
  let buf_ma = -ib*1000

  if $run = 1
    echo "skew_125_ps = $&skew"
    echo "d_a_125_ps = $&d_a"
    echo "d_b_125_ps = $&d_b"
    echo "tap_step_125_ps = $&step"
    echo "comb_idd_ma = $&comb_ma"
    echo "outbuf_idd_ma = $&buf_ma"
  else
    echo "skew_167_ps = $&skew"
    echo "d_a_167_ps = $&d_a"
    echo "d_b_167_ps = $&d_b"
    echo "tap_step_167_ps = $&step"
  end
  set ws = "$&worst_skew"
  set fl = "$&failed"
  setplot const
  destroy all
  let worst_skew = $ws
  let failed = $fl
end

let abs_skew = abs(worst_skew)
echo "skew_ps = $&worst_skew"
echo "abs_skew_ps = $&abs_skew"
echo "failed_measures = $&failed"
.endc

.end
