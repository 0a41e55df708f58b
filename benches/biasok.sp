bias_ok detector: trip after the bias settles, levels, supply current
* ============================================================================
* biasok.sp : bias_ok against the bias block's start from a supply ramp
* ============================================================================

* ---- supplies -----------------------------------------------------------------
* vdd_lo is up from time zero in every run, the worst case for bias_ok. The
* detector's own supplies pass through ammeters.

.param tramp=10n vstart={vdd}

vdd  vdd  0 dc {vstart} pwl(0 {vstart} {tramp} {vdd})
vlo  vdd_lo 0 dc {vdd_lo}
vcol col  0 dc 1.5
vmok vdd vdd_ok 0
vlok vdd_lo_ok 0 dc {vdd_lo}

* ---- bias block and its loads, as in the bias testbench ------------------------

xb vbn vcm vpre_lo vpre_hi icp vdd 0 bias
xw vbn 0 cparasitic c=2p

vicp icp icpd 0
xrn  icpd nb0 0 rppd w=1u l=26u
xnc  nb0 icpd sc 0 sg13_hv_nmos w=20u l=0.5u ng=2
xnm  sc nb0 ss 0 sg13_hv_nmos w=20u l=0.5u ng=2
xns  ss vdd_lo 0 0 sg13_hv_nmos w=20u l=0.5u ng=2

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

* ---- detectors ------------------------------------------------------------------
* xok is the one under test. xzero has its inputs and xoff its vdd on
* controlled sources that follow the bias block for the operating point and
* are set to zero for the start runs: a DC point with their nodes unbiased
* fails the bias block's gmin stepping.

xok   vbn vcm bias_ok vdd_ok vdd_lo_ok 0 biasok

ezb   zbn  0 vbn 0 1
ezc   zcm  0 vcm 0 1
xzero zbn  zcm ok_zero vdd vdd_lo 0 biasok

eoff  vdd_off 0 vdd 0 1
xoff  zbn  zcm ok_off vdd_off vdd_lo 0 biasok

.control
set num_threads=1

* ---- operating point -------------------------------------------------------------

op
let ok_dc_v = v(bias_ok)
let idd_ma = (i(vmok) - i(vlok))*1e3
let vbn_v = v(vbn)
let vcm_v = v(vcm)
echo "vbn_v = $&vbn_v"
echo "vcm_v = $&vcm_v"
echo "ok_dc_v = $&ok_dc_v"
echo "idd_ma = $&idd_ma"
setplot const
let f_vbn = op1.vbn_v
let f_vcm = op1.vcm_v
let f_vpre_lo = op1.vpre_lo
let f_vpre_hi = op1.vpre_hi
let half = op1.vdd_lo/2

* ---- start from zero: fast and slow supply ramps --------------------------------
* The bias counts as settled from the last sample of vbn, vcm, vpre_lo or
* vpre_hi outside 1 % of its operating point, as in the bias testbench. bias_ok
* counts from its first sample above half of vdd_lo. A bias_ok that never
* rises reads the run's end, and a bias that never settles reads bias_ok's
* rise less the run's end, so both fail the row. The figure is the ramp
* farther from the middle of its 0 to 0.5 us window. A held source that did
* not reach zero fails ok_low_v.

alterparam vstart=0
set low = 0
set after_fast = 99
set after_slow = 99
foreach ramp 10e-9 10e-6
  alterparam tramp = $ramp
  reset
  alter @ezb[gain] = 0
  alter @ezc[gain] = 0
  alter @eoff[gain] = 0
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
  let high = v(bias_ok) gt const.half
  let t_rise = vecmin(high*time + (1 - high)*tstop)
  let peak = vecmax(v(ok_zero))
  if vecmax(v(ok_off)) gt peak
    let peak = vecmax(v(ok_off))
  end
  if peak gt $low
    set low = "$&peak"
  end
  let after = (t_rise - late)*1e6
  let settle = late*1e6
  let rise = t_rise*1e6
  let zero_end = v(zbn)[length(time) - 1] + v(zcm)[length(time) - 1] + v(vdd_off)[length(time) - 1]
  if abs(zero_end) gt 1e-6
    set low = 99
  end
  echo "ramp $ramp: bias settled at $&settle us, bias_ok rose at $&rise us, held inputs $&zero_end V"
  if $ramp lt 1e-6
    set after_fast = "$&after"
  else
    set after_slow = "$&after"
  end
end
let ok_low_v = $low
let ok_after_fast_us = $after_fast
let ok_after_slow_us = $after_slow
let ok_after_settle_us = ok_after_fast_us
if abs(ok_after_slow_us - 0.25) gt abs(ok_after_fast_us - 0.25)
  let ok_after_settle_us = ok_after_slow_us
end
echo "ok_low_v = $&ok_low_v"
echo "ok_after_fast_us = $&ok_after_fast_us"
echo "ok_after_slow_us = $&ok_after_slow_us"
echo "ok_after_settle_us = $&ok_after_settle_us"
.endc
.end
