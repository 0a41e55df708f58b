pfd bench: two tap converters into the phase-frequency detector
* ==========================================================================
* pfd.sp  converter and PFD timing at one corner
* ==========================================================================

.param dph=0 tarm=0.5n
.param tper=1n tedge=30p tfirst=2n

* supplies and tail bias
Vdd   vdd 0 {vdd}
Vlo   vdd_lo 0 {vdd_lo}
Ibias vdd vbn 100u
XQb   vbn vbn vbe 0 npn13G2 Nx=1 selft=0
XRb   vbe 0 0 rppd w=1u l=7.5u

* CML tap driver: 300 uA stage, 1 kohm loads give a 0.3 V tap swing
.subckt tapdrv inp inn outp outn vbn vdd vss
XQa outn inp tail vss npn13G2 Nx=3 selft=0
XQb outp inn tail vss npn13G2 Nx=3 selft=0
XQt tail vbn te vss npn13G2 Nx=3 selft=0
XRt te vss vss rppd w=3u l=7.5u
XRa vdd outn vss rppd w=2u l=7.7u
XRb vdd outp vss rppd w=2u l=7.7u
.ends tapdrv

* reference (tap 0) and feedback (tap 8) clocks, 50 ohm sources
Vrp srp 0 pulse({vdd-0.4} {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
Vrn srn 0 pulse({vdd} {vdd-0.4} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
Vfp sfp 0 pulse({vdd-0.4} {vdd} {tfirst+dph} {tedge} {tedge} {tper/2-tedge} {tper})
Vfn sfn 0 pulse({vdd} {vdd-0.4} {tfirst+dph} {tedge} {tedge} {tper/2-tedge} {tper})
Rrp srp rinp 50
Rrn srn rinn 50
Rfp sfp finp 50
Rfn sfn finn 50
Xdr rinp rinn tap0p tap0n vbn vdd 0 tapdrv
Xdf finp finn tap8p tap8n vbn vdd 0 tapdrv

* tap wires
XCw1 tap0p 0 cparasitic c=10f
XCw2 tap0n 0 cparasitic c=10f
XCw3 tap8p 0 cparasitic c=10f
XCw4 tap8n 0 cparasitic c=10f

* converters and detector
Xc0  tap0p tap0n ref vbn vdd vdd_lo 0 c2c
Xc8  tap8p tap8n fb  vbn vdd vdd_lo 0 c2c
Xpfd ref fb arm up dn win vdd_lo 0 pfd

* arm from a logic buffer
Varm sarm 0 pulse(0 {vdd_lo} {tarm} {tedge} {tedge} 1u 2u)
XMa1 sarmb sarm 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa2 sarmb sarm vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMa3 arm sarmb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa4 arm sarmb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u

* loads: sampler clock or data buffer on ref and fb, pump shifters on up and dn, logic on win
XMl1 lref ref 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMl2 lref ref vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMl3 lfb fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMl4 lfb fb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMl5 lup up 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMl6 lup up vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMl7 ldn dn 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMl8 ldn dn vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMl9 lwin win 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMl10 lwin win vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XCl1 up 0 cparasitic c=5f
XCl2 dn 0 cparasitic c=5f
XCl3 win 0 cparasitic c=10f

* input capacitance probe: a third converter at the tap common mode
Vcin cinp 0 dc {vdd-0.15} ac 1
Vcim cinn 0 dc {vdd-0.15}
Xcin cinp cinn cout vbn vdd vdd_lo 0 c2c

.control
set num_threads=1

* input capacitance of one converter input, at the tap common mode
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vcin))/(2*pi*1e9)*1e15
echo "c2c_cin_ff = $&cin_ff"
destroy all

* zero phase: overlap, skew, delays
alterparam dph=0
alterparam tarm=0.5n
reset
tran 1p 6n 0 5p
let vth = v(vdd_lo)[0]/2
set vths = "$&vth"
let d0 = v(tap0p)-v(tap0n)
let d8 = v(tap8p)-v(tap8n)
meas tran t_ri when d0=0 rise=1 from=4.8n
meas tran t_fi when d8=0 rise=1 from=4.8n
meas tran t_rc when v(ref)=$vths rise=1 from=4.8n
meas tran t_ur when v(up)=$vths rise=1 from=4.8n
meas tran t_dr when v(dn)=$vths rise=1 from=4.8n
meas tran t_uf when v(up)=$vths fall=1 from=4.8n
meas tran t_df when v(dn)=$vths fall=1 from=4.8n
meas tran i_lo avg i(vlo) from=4n to=6n
meas tran i_hi avg i(vdd) from=4n to=6n
let first_fall = t_uf
if t_df < t_uf
  let first_fall = t_df
end
let last_rise = t_ur
if t_dr > t_ur
  let last_rise = t_dr
end
let overlap_ps = (first_fall - last_rise)*1e12
let skew_ps = ((t_fi - t_ri) + (t_uf - t_ur) - (t_df - t_dr))*1e12
let c2c_delay_ps = (t_rc - t_ri)*1e12
let pfd_delay_ps = (t_dr - t_rc)*1e12
let ilo_ua = -i_lo*1e6
let ihi_ua = -i_hi*1e6
if t_ur < 4.8e-9 or t_uf < t_ur or t_df < t_dr or t_ur > 5.8e-9
  let overlap_ps = 9999
  let skew_ps = 9999
end
echo "overlap_ps = $&overlap_ps"
echo "skew_ps = $&skew_ps"
echo "c2c_delay_ps = $&c2c_delay_ps"
echo "pfd_delay_ps = $&pfd_delay_ps"
echo "bench_ilo_ua = $&ilo_ua"
echo "bench_ihi_ua = $&ihi_ua"
destroy all

* window edges: win read at 6.8 ns reflects the comparison at 6 ns
let lo_ok = 1
let w_side = 1
while w_side > -2
  let lo = 0
  let hi = 100e-12*w_side
  let step = 0
  while step < 9
    if step = 0
      let mid = lo
    end
    if step = 1
      let mid = hi
    end
    if step > 1
      let mid = (lo + hi)/2
    end
    alterparam dph = $&mid
    reset
    tran 1p 7n 0 5p
    meas tran wv find v(win) at=6.8n
    let inwin = 0
    if wv > $vths
      let inwin = 1
    end
    if step = 0 and inwin = 0
      let lo_ok = 0
    end
    if step = 1 and inwin = 1
      let lo_ok = 0
    end
    if step > 1 and inwin = 1
      let lo = mid
    end
    if step > 1 and inwin = 0
      let hi = mid
    end
    destroy all
    let step = step + 1
  end
  let edge_ps = (lo + hi)/2*1e12
  if lo_ok = 0
    let edge_ps = 0
  end
  if w_side > 0
    let win_hi_ps = edge_ps
  else
    let win_lo_ps = edge_ps
  end
  let w_side = w_side - 2
end
echo "win_lo_ps = $&win_lo_ps"
echo "win_hi_ps = $&win_hi_ps"

* blind window: clocks settle with arm low; after arm the first fb edge sets
* up, ref follows T - x later and resets, and the next fb comes x after that
* ref. That fb must set up with the delay of the first one, within 5 ps.
let lo = 20e-12
let hi = 600e-12
let blind_ok = 1
let step = 0
alterparam tarm = 3.8n
while step < 10
  if step = 0
    let x = lo
  end
  if step = 1
    let x = hi
  end
  if step > 1
    let x = (lo + hi)/2
  end
  let dphx = x - 1e-9
  alterparam dph = $&dphx
  reset
  tran 1p 7.5n 0 5p
  let d8 = v(tap8p)-v(tap8n)
  meas tran t_f1 when d8=0 rise=1 from=3.95n
  meas tran t_f2 when d8=0 rise=2 from=3.95n
  meas tran t_u1 when v(up)=$vths rise=1 from=3.95n
  meas tran t_u2 when v(up)=$vths rise=2 from=3.95n
  let slip = abs((t_u2 - t_f2) - (t_u1 - t_f1))
  let taken = 0
  if slip < 5e-12
    let taken = 1
  end
  if step = 0 and taken = 1
    let blind_ok = 0
  end
  if step = 1 and taken = 0
    let blind_ok = 0
  end
  if step > 1 and taken = 1
    let hi = x
  end
  if step > 1 and taken = 0
    let lo = x
  end
  destroy all
  let step = step + 1
end
let blind_ps = hi*1e12
if blind_ok = 0
  let blind_ps = 9999
end
echo "blind_ps = $&blind_ps"

* acquisition: fb 0.6 ns after ref, clocks settled, arm raised 0.2 ns
* before a ref edge; up minus dn time over the first four comparisons
alterparam dph = 0.6n
alterparam tarm = 4.8n
reset
tran 1p 11n 0 5p
meas tran t_rst4 when v(xpfd.r_up)=$vths rise=4 from=4.9n
let t_end = t_rst4 + 0.25e-9
meas tran q_up integ v(up) from=4.8n to=$&t_end
meas tran q_dn integ v(dn) from=4.8n to=$&t_end
let acq_ns = (q_up - q_dn)/(2*$vths)*1e9
if t_rst4 < 4.9e-9
  let acq_ns = -9999
end
echo "acq_ns = $&acq_ns"
.endc

.end
