bias block: levels, unit leg current, start from a supply ramp, supply rejection
* ============================================================================
* bias.sp : bias block levels, start-up and supply rejection
* ============================================================================

* ---- supply -----------------------------------------------------------------
* One source serves every analysis. For .op and .ac it is {vdd}. The start-up
* runs begin at zero and ramp over tramp; the ripple run holds the supply at
* {vdd} from the operating point and adds 20 mV peak at 10 MHz.

.param tramp=10n vstart={vdd} vripple=20m

vdd  vdd  vrip dc {vdd} ac 1 pwl(0 {vstart} {tramp} {vdd})
vrip vrip 0    dc 0 sin(0 {vripple} 10meg 0)
vlo  vdd_lo 0  dc {vdd_lo}
vcol col  0    dc 1.5

* ---- block under test -------------------------------------------------------

xb vbn vcm vpre_lo vpre_hi icp vdd 0 bias
xw vbn 0 cparasitic c=2p

* pump reference diode, as in the pump: rppd cascode bias over two nmos
vicp icp icpd 0
xrn  icpd nb0 0 rppd w=1u l=26u
xnc  nb0 icpd sc 0 sg13_hv_nmos w=20u l=0.5u ng=2
xnm  sc nb0 ss 0 sg13_hv_nmos w=20u l=0.5u ng=2
xns  ss vdd_lo 0 0 sg13_hv_nmos w=20u l=0.5u ng=2

* ---- measuring unit leg -----------------------------------------------------

vcu cu 0 dc 1.5
xqu cu vbn eu 0 npn13G2 Nx=1 selft=0
xru eu 0 0 rppd w=1u l=7.5u

* ---- tails of the loop: 35 legs of 8 units, 28 mA in all --------------------

xq1  col vbn e1  0 npn13G2 Nx=8 selft=0
xr1  e1  0 0 rppd w=8u l=7.5u
xq2  col vbn e2  0 npn13G2 Nx=8 selft=0
xr2  e2  0 0 rppd w=8u l=7.5u
xq3  col vbn e3  0 npn13G2 Nx=8 selft=0
xr3  e3  0 0 rppd w=8u l=7.5u
xq4  col vbn e4  0 npn13G2 Nx=8 selft=0
xr4  e4  0 0 rppd w=8u l=7.5u
xq5  col vbn e5  0 npn13G2 Nx=8 selft=0
xr5  e5  0 0 rppd w=8u l=7.5u
xq6  col vbn e6  0 npn13G2 Nx=8 selft=0
xr6  e6  0 0 rppd w=8u l=7.5u
xq7  col vbn e7  0 npn13G2 Nx=8 selft=0
xr7  e7  0 0 rppd w=8u l=7.5u
xq8  col vbn e8  0 npn13G2 Nx=8 selft=0
xr8  e8  0 0 rppd w=8u l=7.5u
xq9  col vbn e9  0 npn13G2 Nx=8 selft=0
xr9  e9  0 0 rppd w=8u l=7.5u
xq10 col vbn e10 0 npn13G2 Nx=8 selft=0
xr10 e10 0 0 rppd w=8u l=7.5u
xq11 col vbn e11 0 npn13G2 Nx=8 selft=0
xr11 e11 0 0 rppd w=8u l=7.5u
xq12 col vbn e12 0 npn13G2 Nx=8 selft=0
xr12 e12 0 0 rppd w=8u l=7.5u
xq13 col vbn e13 0 npn13G2 Nx=8 selft=0
xr13 e13 0 0 rppd w=8u l=7.5u
xq14 col vbn e14 0 npn13G2 Nx=8 selft=0
xr14 e14 0 0 rppd w=8u l=7.5u
xq15 col vbn e15 0 npn13G2 Nx=8 selft=0
xr15 e15 0 0 rppd w=8u l=7.5u
xq16 col vbn e16 0 npn13G2 Nx=8 selft=0
xr16 e16 0 0 rppd w=8u l=7.5u
xq17 col vbn e17 0 npn13G2 Nx=8 selft=0
xr17 e17 0 0 rppd w=8u l=7.5u
xq18 col vbn e18 0 npn13G2 Nx=8 selft=0
xr18 e18 0 0 rppd w=8u l=7.5u
xq19 col vbn e19 0 npn13G2 Nx=8 selft=0
xr19 e19 0 0 rppd w=8u l=7.5u
xq20 col vbn e20 0 npn13G2 Nx=8 selft=0
xr20 e20 0 0 rppd w=8u l=7.5u
xq21 col vbn e21 0 npn13G2 Nx=8 selft=0
xr21 e21 0 0 rppd w=8u l=7.5u
xq22 col vbn e22 0 npn13G2 Nx=8 selft=0
xr22 e22 0 0 rppd w=8u l=7.5u
xq23 col vbn e23 0 npn13G2 Nx=8 selft=0
xr23 e23 0 0 rppd w=8u l=7.5u
xq24 col vbn e24 0 npn13G2 Nx=8 selft=0
xr24 e24 0 0 rppd w=8u l=7.5u
xq25 col vbn e25 0 npn13G2 Nx=8 selft=0
xr25 e25 0 0 rppd w=8u l=7.5u
xq26 col vbn e26 0 npn13G2 Nx=8 selft=0
xr26 e26 0 0 rppd w=8u l=7.5u
xq27 col vbn e27 0 npn13G2 Nx=8 selft=0
xr27 e27 0 0 rppd w=8u l=7.5u
xq28 col vbn e28 0 npn13G2 Nx=8 selft=0
xr28 e28 0 0 rppd w=8u l=7.5u
xq29 col vbn e29 0 npn13G2 Nx=8 selft=0
xr29 e29 0 0 rppd w=8u l=7.5u
xq30 col vbn e30 0 npn13G2 Nx=8 selft=0
xr30 e30 0 0 rppd w=8u l=7.5u
xq31 col vbn e31 0 npn13G2 Nx=8 selft=0
xr31 e31 0 0 rppd w=8u l=7.5u
xq32 col vbn e32 0 npn13G2 Nx=8 selft=0
xr32 e32 0 0 rppd w=8u l=7.5u
xq33 col vbn e33 0 npn13G2 Nx=8 selft=0
xr33 e33 0 0 rppd w=8u l=7.5u
xq34 col vbn e34 0 npn13G2 Nx=8 selft=0
xr34 e34 0 0 rppd w=8u l=7.5u
xq35 col vbn e35 0 npn13G2 Nx=8 selft=0
xr35 e35 0 0 rppd w=8u l=7.5u

* ---- unloaded twin, for the load step on vbn --------------------------------

vddu vddu 0 dc {vdd}
xbu vbnu vcmu vpre_lou vpre_hiu icpu vddu 0 bias
vicpu icpu icpdu 0
xrnu  icpdu nb0u 0 rppd w=1u l=26u
xncu  nb0u icpdu scu 0 sg13_hv_nmos w=20u l=0.5u ng=2
xnmu  scu nb0u ssu 0 sg13_hv_nmos w=20u l=0.5u ng=2
xnsu  ssu vdd_lo 0 0 sg13_hv_nmos w=20u l=0.5u ng=2

.control
set num_threads=1

* ---- levels at the corner ---------------------------------------------------

op
let i_unit_ua = -i(vcu)*1e6
let icp_ua = i(vicp)*1e6
let idd_ma = -i(vdd)*1e3
let itail_ma = -i(vcol)*1e3
let vbn_load_mv = (v(vbnu) - v(vbn))*1e3
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let vpre_lo_v = v(vpre_lo)
let vpre_hi_v = v(vpre_hi)
let vicp_v = v(icpd)
let unit_drop_mv = v(eu)*1e3
echo "i_unit_ua = $&i_unit_ua"
echo "vbn_v = $&vbn_v"
echo "vbn_load_mv = $&vbn_load_mv"
echo "itail_ma = $&itail_ma"
echo "vcm_v = $&vcm_v"
echo "vpre_lo_v = $&vpre_lo_v"
echo "vpre_hi_v = $&vpre_hi_v"
echo "icp_ua = $&icp_ua"
echo "vicp_v = $&vicp_v"
echo "unit_drop_mv = $&unit_drop_mv"
echo "idd_ma = $&idd_ma"
setplot const
let f_vbn = op1.vbn_v
let f_vcm = op1.vcm_v
let f_vpre_lo = op1.vpre_lo_v
let f_vpre_hi = op1.vpre_hi_v

* ---- supply rejection at 10 MHz ---------------------------------------------

ac lin 1 10meg 10meg
let psrr_vbn_db = db(v(vbn))
let psrr_vcm_db = db(v(vcm))
echo "psrr_vbn_db = $&psrr_vbn_db"
echo "psrr_vcm_db = $&psrr_vcm_db"

* ---- ripple from the operating point, 200 steps a ripple cycle --------------

tran 0.5n 2u 0 0.5n
meas tran vbn_pp pp v(vbn) from=1u to=2u
meas tran vcm_pp pp v(vcm) from=1u to=2u
meas tran vpre_lo_pp pp v(vpre_lo) from=1u to=2u
meas tran vpre_hi_pp pp v(vpre_hi) from=1u to=2u
meas tran vdd_pp pp v(vdd) from=1u to=2u
let ripple_source_error = (vdd_pp lt 0.038) | (vdd_pp gt 0.042)
echo "ripple_source_error = $&ripple_source_error"
let vbn_ripple_mv = vbn_pp*1e3
let vcm_ripple_mv = vcm_pp*1e3
let vpre_lo_ripple_mv = vpre_lo_pp*1e3
let vpre_hi_ripple_mv = vpre_hi_pp*1e3
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vpre_lo_ripple_mv = $&vpre_lo_ripple_mv"
echo "vpre_hi_ripple_mv = $&vpre_hi_ripple_mv"

* ---- start from zero: fast and slow supply ramps ----------------------------
* Every node starts at zero. An output counts as settled from the last sample
* outside 1 % of its operating point; a run still outside at its end gives
* its full length after the supply reached 95 %, which fails the row.

alterparam vstart=0
alterparam vripple=0
set start_fast = 99
set start_slow = 99
foreach ramp 10e-9 10e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 8e-6
  tran 5n $&tstop 0 5n uic
  let late = 0
  foreach node vbn vcm vpre_lo vpre_hi
    let out = abs(v($node) - const.f_$node) gt 0.01*const.f_$node
    let t_out = vecmax(out*time)
    if t_out gt late
      let late = t_out
    end
  end
  let start = (late - 0.95*$ramp)*1e6
  if start lt 0
    let start = 0
  end
  if $ramp lt 1e-6
    set start_fast = "$&start"
  else
    set start_slow = "$&start"
  end
end
let start_fast_us = $start_fast
let start_slow_us = $start_slow
let start_us = start_fast_us
if start_slow_us gt start_us
  let start_us = start_slow_us
end
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_us = $&start_us"

* ---- levels at -40 and 125 C ------------------------------------------------
* Worst error over the corner's own temperature and both ends, each .op from
* a fresh circuit. The supply is set back to {vdd} at time zero first, as a
* failed Newton start falls back on a transient from time-zero values.

let vcm_err_mv = abs(op1.vcm_v - 1.2)*1e3
let vpre_lo_err_mv = abs(op1.vpre_lo_v - 1.0)*1e3
let vpre_hi_err_mv = abs(op1.vpre_hi_v - 1.4)*1e3
let unit_drop_err_pct = abs(op1.unit_drop_mv - 200)/2
let supply = op1.vdd
alterparam vstart = $&supply
set vcm_err = "$&vcm_err_mv"
set vpre_lo_err = "$&vpre_lo_err_mv"
set vpre_hi_err = "$&vpre_hi_err_mv"
set drop_err = "$&unit_drop_err_pct"
foreach temperature -40 125
  reset
  option temp=$temperature
  op
  let e = abs(v(vcm) - 1.2)*1e3
  if e gt $vcm_err
    set vcm_err = "$&e"
  end
  let e = abs(v(vpre_lo) - 1.0)*1e3
  if e gt $vpre_lo_err
    set vpre_lo_err = "$&e"
  end
  let e = abs(v(vpre_hi) - 1.4)*1e3
  if e gt $vpre_hi_err
    set vpre_hi_err = "$&e"
  end
  let e = abs(v(eu)*1e3 - 200)/2
  if e gt $drop_err
    set drop_err = "$&e"
  end
  let vcm_t = v(vcm)
  let i_unit_t = -i(vcu)*1e6
  echo "temp $temperature: vcm $&vcm_t V, unit leg $&i_unit_t uA"
end
let vcm_err_mv = $vcm_err
let vpre_lo_err_mv = $vpre_lo_err
let vpre_hi_err_mv = $vpre_hi_err
let unit_drop_err_pct = $drop_err
echo "vcm_err_mv = $&vcm_err_mv"
echo "vpre_lo_err_mv = $&vpre_lo_err_mv"
echo "vpre_hi_err_mv = $&vpre_hi_err_mv"
echo "unit_drop_err_pct = $&unit_drop_err_pct"
.endc
.end
