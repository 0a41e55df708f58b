pfdgain bench: PFD pulse-width gain near zero phase
* ==========================================================================
* pfdgain.sp  up minus dn pulse width against input phase, pump loaded
* ==========================================================================

.param fref = 1e9
.param dph = -4p
.include benches/refclk.inc

* same solver settings as the pfd bench
.option klu rshunt=1e12

* A 1 ps step: at 10 ps the interpolated crossings read the 4 ps lead at
* the converter outputs as 3.43 ps and the gain as 1.29 in place of 1.51.

.csparam vhalf = {vdd_lo/2}
.csparam tref_s = {1/fref}

* ==========================================================================
* Supplies, bias and clocks
* ==========================================================================
Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* feedback clock: a copy of the reference source, shifted by dph
Vfbp fbsp 0 pulse({ref_cm-ref_pp/2} {ref_cm+ref_pp/2} {ref_td+dph} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vfbn fbsn 0 pulse({ref_cm+ref_pp/2} {ref_cm-ref_pp/2} {ref_td+dph} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rfbp fbsp fbp 50
Rfbn fbsn fbn 50
Xrxf fbp fbn fbxp fbxn vbn vdd 0 rx

* ==========================================================================
* Converters, detector, pump and loop capacitors
* ==========================================================================
Xc0  rxp rxn c0 vbn vdd vdd_lo 0 c2c
Xc8  fbxp fbxn c8 vbn vdd vdd_lo 0 c2c
XCw0 c0 0 cparasitic c=8f
XCw8 c8 0 cparasitic c=8f
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd
Varm arm 0 pwl(0 0 4n 0 4.03n {vdd_lo})

* trim code 8, pump released at 3 ns
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd_lo}
Vcal cal 0 0
Vappr appr 0 0
Vp0 p0 0 0
Vp1 p1 0 0
Vhold hold 0 pwl(0 {vdd_lo} 3n {vdd_lo} 3.03n 0)
XCP up dn t0 t1 t2 t3 cal appr p0 p1 hold vcp vcn vcm vpre_lo vpre_hi icp vdd vdd_lo 0 cp
XCF vcp vcn 0 cf

* loop capacitors at the lock value of the loop bench
.ic v(vcp)=1.2255 v(vcn)=1.1745

.control
set num_threads=1
save v(up) v(dn) v(c0) v(c8)

* ---- two phases either side of zero: fb 4 ps early, then 4 ps late ----
* results live in the const plot, which every transient's plot can see
setplot const
let phases = vector(2)
let phases[0] = -4e-12
let phases[1] = 4e-12
let lead_in = vector(2)
let width_diff = vector(2)
let bad = 0
let k = 0
while k < 2
  let p = phases[k]
  alterparam dph = $&p
  reset
  tran 1p 11.5n 0 1p
  * the three comparisons from 8 ns, four to six cycles after arm
  let w_in = 0
  let w_out = 0
  let n = 0
  while n < 3
    let tfrom = 8n + n*tref_s
    let tlast = tfrom + tref_s
    * a measure that finds nothing keeps the -1, which the check below catches
    let t0 = -1
    let t8 = -1
    let wu = -1
    let wd = -1
    meas tran t0 when v(c0)=vhalf rise=1 from=$&tfrom
    meas tran t8 when v(c8)=vhalf rise=1 from=$&tfrom
    meas tran wu trig v(up) val=vhalf rise=1 from=$&tfrom targ v(up) val=vhalf fall=1 from=$&tfrom
    meas tran wd trig v(dn) val=vhalf rise=1 from=$&tfrom targ v(dn) val=vhalf fall=1 from=$&tfrom
    if (t0 < tfrom) | (t0 > tlast) | (t8 < tfrom) | (t8 > tlast)
      let bad = bad + 1
    end
    if (wu < 20p) | (wd < 20p) | (wu > 500p) | (wd > 500p)
      let bad = bad + 1
    end
    let w_in = w_in + (t0 - t8)/3
    let w_out = w_out + (wu - wd)/3
    let n = n + 1
  end
  let const.lead_in[k] = w_in
  let const.width_diff[k] = w_out
  let k = k + 1
end

* gain: change of up - dn width over change of fb lead at the converter inputs
setplot const
let lead_ps = 1e12*lead_in
let diff_ps = 1e12*width_diff
let gain = (width_diff[0] - width_diff[1])/(phases[1] - phases[0])
let gain_out = (width_diff[0] - width_diff[1])/(lead_in[0] - lead_in[1])
if bad > 0
  echo "pfdgain: an up or dn pulse was missing or out of range"
  let gain = 9999
  let gain_out = 9999
end
let lead_minus4_ps = lead_ps[0]
let lead_plus4_ps = lead_ps[1]
let width_diff_minus4_ps = diff_ps[0]
let width_diff_plus4_ps = diff_ps[1]
echo "lead_minus4_ps = $&lead_minus4_ps"
echo "lead_plus4_ps = $&lead_plus4_ps"
echo "width_diff_minus4_ps = $&width_diff_minus4_ps"
echo "width_diff_plus4_ps = $&width_diff_plus4_ps"
echo "gain_converters = $&gain_out"
echo "gain = $&gain"
.endc
.end
