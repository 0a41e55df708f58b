vcmon bench: trip points, hysteresis, filter load, supply and output levels
* ---------------------------------------------------------------------------
* vcmon.sp : vc window comparators on a slow triangle of vc
* ---------------------------------------------------------------------------

.param vcmax = 0.45
.csparam vlo_half = {vdd_lo/2}

* ---- supplies and bias ------------------------------------------------------

* Vmon and Vlo feed the monitor alone, so their sum is its supply current.
* The logic inputs have their own 1.2 V source.
Vdd  vdd    0 {vdd}
Vmon vdd_m  0 {vdd}
Vlo  vdd_lo 0 {vdd_lo}
Vlog vdd_lg 0 {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias
Vicp icp 0 1.0

* ---- vc drive ---------------------------------------------------------------
* vcp and vcn sit symmetrically around a copy of vcm, so the filter nodes
* are driven by sources and the bias block's own vcm filter is not loaded.
* Vcmo moves their common mode for the common-mode sweeps.
* vc holds at 0, rises to +vcmax, falls to -vcmax and returns, at
* 10 mV/us (0.45 V in 45 us) with 5 us holds at 0 and at both ends.

Ecm cmb0 0 vcm 0 1
Vcmo cmb cmb0 dc 0
Vvc vc 0 dc 0 pwl(0 0 5u 0 50u {vcmax} 55u {vcmax} 145u {-vcmax} 150u {-vcmax} 195u 0 200u 0)
Ep  pp cmb vc 0 0.5
En  nn cmb vc 0 -0.5
Vip pp vcp 0
Vin nn vcn 0

* ---- block under test -------------------------------------------------------

Xmon vcp vcn vc_hi vc_lo vpre_lo vpre_hi vbn vdd_m vdd_lo 0 vcmon

* logic inputs and their wires
XChi vc_hi 0 cparasitic c=5f
XClo vc_lo 0 cparasitic c=5f
XMhn hib vc_hi 0 0           sg13_lv_nmos w=0.74u l=0.13u
XMhp hib vc_hi vdd_lg vdd_lg sg13_lv_pmos w=1.12u l=0.13u
XMln lob vc_lo 0 0           sg13_lv_nmos w=0.74u l=0.13u
XMlp lob vc_lo vdd_lg vdd_lg sg13_lv_pmos w=1.12u l=0.13u

.control
set num_threads=1

* ---- DC points --------------------------------------------------------------
* vc = 0, both sides of each trip region (0.22 and 0.38 V) and the ends.
* Outside the hysteresis band each output has one state, so every point is
* unique and its outputs are checked. Filter and supply current are the
* worst of all points.

set i_filter = 0
set idd = 0
set dc_low = 0
set dc_high = 9
foreach level 0 0.22 -0.22 0.38 -0.38 0.45 -0.45
  alter vvc dc = $level
  op
  let i_p = abs(i(vip))
  let i_n = abs(i(vin))
  let i_sup = -i(vmon) - i(vlo)
  let hi_dc = v(vc_hi)
  let lo_dc = v(vc_lo)
  echo "DC point at vc = $level V: vc_hi $&hi_dc V, vc_lo $&lo_dc V"
  if i_p gt $i_filter
    set i_filter = "$&i_p"
  end
  if i_n gt $i_filter
    set i_filter = "$&i_n"
  end
  if i_sup gt $idd
    set idd = "$&i_sup"
  end
  let on_dc = 9
  let off_dc = hi_dc
  if lo_dc gt off_dc
    let off_dc = lo_dc
  end
  if $level gt 0.3
    let on_dc = hi_dc
    let off_dc = lo_dc
  end
  if $level lt -0.3
    let on_dc = lo_dc
    let off_dc = hi_dc
  end
  if off_dc gt $dc_low
    set dc_low = "$&off_dc"
  end
  if on_dc lt $dc_high
    set dc_high = "$&on_dc"
  end
end
alter vvc dc = 0
let filter_na = $i_filter*1e9
let idd_ma = $idd*1e3
echo "filter_na = $&filter_na"
echo "idd_ma = $&idd_ma"

* ---- common mode ------------------------------------------------------------
* Set points from DC sweeps at 0.2 mV steps with the common mode at vcm and
* 30 mV either side, the pump's common-mode budget. Each sweep starts below
* the clear point, where the state is unique. A missing trip gives 9999.

set trip_hi_0 = 0
set trip_lo_0 = 0
set cm_shift = 0
foreach offset 0 -0.03 0.03
  alter vcmo dc = $offset
  dc vvc 0.22 0.40 0.0002
  let trip_hi_cm = 9999
  meas dc trip_hi_cm when v(vc_hi)=vlo_half rise=1
  set trip_hi = "$&trip_hi_cm"
  dc vvc -0.22 -0.40 -0.0002
  let trip_lo_cm = 9999
  meas dc trip_lo_cm when v(vc_lo)=vlo_half rise=1
  set trip_lo = "$&trip_lo_cm"
  echo "common mode $offset V: vc_hi sets at $trip_hi V, vc_lo at $trip_lo V"
  if $offset eq 0
    set trip_hi_0 = "$trip_hi"
    set trip_lo_0 = "$trip_lo"
  end
  let shift = abs($trip_hi - $trip_hi_0)*1e3
  if shift gt $cm_shift
    set cm_shift = "$&shift"
  end
  let shift = abs($trip_lo - $trip_lo_0)*1e3
  if shift gt $cm_shift
    set cm_shift = "$&shift"
  end
end
alter vcmo dc = 0
let cm_shift_mv = $cm_shift
echo "cm_shift_mv = $&cm_shift_mv"

* ---- slow triangle ----------------------------------------------------------

tran 20n 200u 0 20n

* Each trip is read where its output crosses vdd_lo/2. A missing crossing
* leaves 9999 mV, which fails every trip and hysteresis row.
let vc_hi_set_mv = 9999
let vc_hi_clear_mv = 9999
let vc_lo_set_mv = 9999
let vc_lo_clear_mv = 9999
let t_hi_set = -1
let t_hi_clear = -1
let t_lo_set = -1
let t_lo_clear = -1
meas tran t_hi_set when v(vc_hi)=vlo_half rise=1
meas tran t_hi_clear when v(vc_hi)=vlo_half fall=1
meas tran t_lo_set when v(vc_lo)=vlo_half rise=1
meas tran t_lo_clear when v(vc_lo)=vlo_half fall=1
if t_hi_set gt 0
  meas tran vc_at find v(vc) at=$&t_hi_set
  let vc_hi_set_mv = vc_at*1e3
end
if t_hi_clear gt 0
  meas tran vc_at find v(vc) at=$&t_hi_clear
  let vc_hi_clear_mv = vc_at*1e3
end
if t_lo_set gt 0
  meas tran vc_at find v(vc) at=$&t_lo_set
  let vc_lo_set_mv = vc_at*1e3
end
if t_lo_clear gt 0
  meas tran vc_at find v(vc) at=$&t_lo_clear
  let vc_lo_clear_mv = vc_at*1e3
end
let vc_hi_hyst_mv = 9999
let vc_lo_hyst_mv = 9999
if (t_hi_set gt 0) & (t_hi_clear gt 0)
  let vc_hi_hyst_mv = vc_hi_set_mv - vc_hi_clear_mv
end
if (t_lo_set gt 0) & (t_lo_clear gt 0)
  let vc_lo_hyst_mv = vc_lo_clear_mv - vc_lo_set_mv
end

* a second crossing of either output is chatter
let edges_extra = 0
let t_again = -1
meas tran t_again when v(vc_hi)=vlo_half rise=2
if t_again gt 0
  let edges_extra = edges_extra + 1
end
let t_again = -1
meas tran t_again when v(vc_hi)=vlo_half fall=2
if t_again gt 0
  let edges_extra = edges_extra + 1
end
let t_again = -1
meas tran t_again when v(vc_lo)=vlo_half rise=2
if t_again gt 0
  let edges_extra = edges_extra + 1
end
let t_again = -1
meas tran t_again when v(vc_lo)=vlo_half fall=2
if t_again gt 0
  let edges_extra = edges_extra + 1
end

* output levels on the holds at both ends, and the DC points
meas tran hi_on min v(vc_hi) from=51u to=55u
meas tran lo_on min v(vc_lo) from=146u to=150u
meas tran hi_off max v(vc_hi) from=146u to=150u
meas tran lo_off max v(vc_lo) from=51u to=55u
let out_high_v = $dc_high
if hi_on lt out_high_v
  let out_high_v = hi_on
end
if lo_on lt out_high_v
  let out_high_v = lo_on
end
let out_low_v = $dc_low
if hi_off gt out_low_v
  let out_low_v = hi_off
end
if lo_off gt out_low_v
  let out_low_v = lo_off
end

echo "vc_hi_set_mv = $&vc_hi_set_mv"
echo "vc_hi_clear_mv = $&vc_hi_clear_mv"
echo "vc_hi_hyst_mv = $&vc_hi_hyst_mv"
echo "vc_lo_set_mv = $&vc_lo_set_mv"
echo "vc_lo_clear_mv = $&vc_lo_clear_mv"
echo "vc_lo_hyst_mv = $&vc_lo_hyst_mv"
echo "edges_extra = $&edges_extra"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"

* CPU seconds of the run, after its parse
rusage time
.endc
.end
