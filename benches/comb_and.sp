comb_and: symmetric AND skew, comb and outbuf duty and current
* ----------------------------------------------------------------------------
* comb_and.sp  AND skew, combiner duty and supply currents
* ----------------------------------------------------------------------------

.param tper = 1n
.param tedge = 30p
.param tfirst = 200p

* ============================================================================
* Tap drivers
* ============================================================================
* A CML stage of the delay cell's swing and load stands for each line tap, so
* the combiner sees real edges from a real source impedance.

.subckt bench_tapdrv inp inn outp outn vbn vdd vss
XQp outn inp tail vss npn13G2 Nx=2 selft=0      ; two emitters at 800 uA
XQn outp inn tail vss npn13G2 Nx=2 selft=0
XT  tail vbn rt vss npn13G2 Nx=8 selft=0        ; eight units: 800 uA
XRT rt vss vss rppd w=8u l=7.5u
XRp vdd outp vss rppd w=2u l=2.6u       ; 375 ohm: 300 mV tap swing
XRn vdd outn vss rppd w=2u l=2.6u
XCp outp vss cparasitic c=20f           ; tap wire, next cell and converter
XCn outn vss cparasitic c=20f
.ends bench_tapdrv

.subckt bench_tap outp outn vbn vdd vss td=0
Vp sp 0 PULSE({vdd-0.4} {vdd} {td} {tedge} {tedge} {tper/2-tedge} {tper})
Vn sn 0 PULSE({vdd} {vdd-0.4} {td} {tedge} {tedge} {tper/2-tedge} {tper})
Rp sp inp 50
Rn sn inn 50
Xd inp inn outp outn vbn vdd vss bench_tapdrv
.ends bench_tap

* tail bias
* Ideal 100 uA into a diode-connected unit leg, with a helper so the base
* currents of all tails on vbn do not starve the diode.
.subckt bench_vbn vbn vdd vss
Iref vdd ncol 100u
XQd ncol vbn ed vss npn13G2 Nx=1 selft=0
XRd ed vss vss rppd w=1u l=7.5u
XQh vdd ncol vbn vss npn13G2 Nx=1 selft=0
XRh vbn vss vss rppd w=1u l=20u
.ends bench_vbn

* ============================================================================
* Supplies and bias
* ============================================================================
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vddd vddd 0 {vdd}
Xbias vbn vddd 0 bench_vbn
Xbiasd vbnd vddd 0 bench_vbn

* ============================================================================
* Taps, one eighth of the reference period apart
* ============================================================================
Xt0 tap0p tap0n vbnd vddd 0 bench_tap td={tfirst}
Xt1 tap1p tap1n vbnd vddd 0 bench_tap td={tfirst+1*tper/8}
Xt2 tap2p tap2n vbnd vddd 0 bench_tap td={tfirst+2*tper/8}
Xt3 tap3p tap3n vbnd vddd 0 bench_tap td={tfirst+3*tper/8}
Xt4 tap4p tap4n vbnd vddd 0 bench_tap td={tfirst+4*tper/8}
Xt5 tap5p tap5n vbnd vddd 0 bench_tap td={tfirst+5*tper/8}
Xt6 tap6p tap6n vbnd vddd 0 bench_tap td={tfirst+6*tper/8}
Xt7 tap7p tap7n vbnd vddd 0 bench_tap td={tfirst+7*tper/8}
Xt8 tap8p tap8n vbnd vddd 0 bench_tap td={tfirst+8*tper/8}
Xt9 tap9p tap9n vbnd vddd 0 bench_tap td={tfirst+9*tper/8}

* ============================================================================
* Combiner, buffer and sampler load
* ============================================================================
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vddc 0 comb
Xbuf combp combn outp outn vbn vddb 0 outbuf
XCl outp outn cap_cmim w=6.3u l=6.3u  ; 60 fF: the link's sampler

.control
set num_threads=1
option method=trap

* one run a tap step: 125 ps (1 GHz) and 167 ps (750 MHz)
let worst_skew = 0
let failed = 0
foreach run 1 2
  if $run = 1
    let tp = 1e-9
    let tstep_ps = 125
  else
    alterparam tper = 1.33333333n
    reset
    let tp = 1.33333333e-9
    let tstep_ps = 167
  end
  let tmax = tp/800
  let tstop = 4.6*tp
  tran $&tmax $&tstop 0 $&tmax

  let vta = v(tap0p) - v(tap0n)
  let vtb = v(tap1p) - v(tap1n)
  let vand = v(xcomb.and0p) - v(xcomb.and0n)
  let vout = v(outp) - v(outn)

  * window: the fourth reference cycle, from just before tap 0 rises
  let ts = 200e-12 + 3*tp - tp/16
  let te = ts + tp

  * AND 0: tap 0 rising turns it on, tap 1 rising turns it off
  meas tran ta when vta=0 rise=1 td=$&ts
  meas tran tb when vtb=0 rise=1 td=$&ts
  meas tran tor when vand=0 rise=1 td=$&ts
  meas tran tof when vand=0 fall=1 td=$&ts
  let d_a = (tor - ta)*1e12
  let d_b = (tof - tb)*1e12
  let skew = d_b - d_a
  if d_a < 1 or d_a > 100 or d_b < 1 or d_b > 100
    let failed = failed + 1
    let skew = 999
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end

  * output: four periods of outp - outn in the window
  meas tran r1 when vout=0 rise=1 td=$&ts
  meas tran r2 when vout=0 rise=2 td=$&ts
  meas tran r3 when vout=0 rise=3 td=$&ts
  meas tran r4 when vout=0 rise=4 td=$&ts
  meas tran r5 when vout=0 rise=5 td=$&ts
  meas tran f1 when vout=0 fall=1 td=$&r1
  meas tran f2 when vout=0 fall=1 td=$&r2
  meas tran f3 when vout=0 fall=1 td=$&r3
  meas tran f4 when vout=0 fall=1 td=$&r4
  let per = vector(4)
  let high = vector(4)
  let per[0] = r2 - r1
  let per[1] = r3 - r2
  let per[2] = r4 - r3
  let per[3] = r5 - r4
  let high[0] = f1 - r1
  let high[1] = f2 - r2
  let high[2] = f3 - r3
  let high[3] = f4 - r4
  let duty = 100*high/per
  let dev = abs(duty - 50)
  let duty_worst = duty[0]
  let k = 1
  while k < 4
    if dev[k] > abs(duty_worst - 50)
      let duty_worst = duty[k]
    end
    let k = k + 1
  end
  let period_pp = (vecmax(per) - vecmin(per))*1e12
  if vecmin(per) < 0.8*tp/4 or vecmax(per) > 1.2*tp/4
    let failed = failed + 1
    let duty_worst = 999
  end
  meas tran vmax max vout from=$&r1 to=$&r5
  meas tran vmin min vout from=$&r1 to=$&r5
  let vpp_mv = (vmax - vmin)*1000

  * supply currents over one reference cycle
  meas tran ic avg i(vddc) from=$&ts to=$&te
  meas tran ib avg i(vddb) from=$&ts to=$&te
  let comb_ma = -ic*1000
  let buf_ma = -ib*1000

  if $run = 1
    echo "skew_125_ps = $&skew"
    echo "d_a_125_ps = $&d_a"
    echo "d_b_125_ps = $&d_b"
    echo "duty_pct = $&duty_worst"
    echo "period_pp_ps = $&period_pp"
    echo "out_vpp_mv = $&vpp_mv"
    echo "comb_idd_ma = $&comb_ma"
    echo "outbuf_idd_ma = $&buf_ma"
  else
    echo "skew_167_ps = $&skew"
    echo "d_a_167_ps = $&d_a"
    echo "d_b_167_ps = $&d_b"
    echo "duty_750_pct = $&duty_worst"
    echo "period_pp_750_ps = $&period_pp"
    echo "out_vpp_750_mv = $&vpp_mv"
  end
end

let abs_skew = abs(worst_skew)
echo "skew_ps = $&worst_skew"
echo "abs_skew_ps = $&abs_skew"
echo "failed_measures = $&failed"
.endc

.end
