cp calibration bench: I_cal and the approach leg against I_CP
* ==========================================================================
* cpcal.sp  calibration and approach legs against I_CP
* ==========================================================================

.option rshunt=1e12
.param tpw=95p

* ---- supplies and bias ---------------------------------------------------

vsup   vdd     0 {vdd}
vlo    vdd_lo  0 {vdd_lo}
vsb    vddb    0 {vdd}
Xbias1 vbn1 vcm1 vlo1 vhi1 icp1 vddb 0 bias

* ---- PFD stand-in --------------------------------------------------------
* Two kit inverters between each source and pin, as the PFD drives the pump.

.subckt bench_drv in out vdd_lo vss
XP1 mid in  vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XN1 mid in  vss    vss    sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XN2 out mid vss    vss    sg13_lv_nmos w=2u l=0.13u
.ends bench_drv

* ---- pump 1: control nodes held ------------------------------------------
* vcp and vcn sit at vcm1 + vhp and vcm1 + vhn, vc/2 each way. The series sources read the current each
* node gives to the pump.

vhp    vhp 0 0
vhn    vhn 0 0
evp    vcp_s vhp vcm1 0 1
evn    vcn_s vhn vcm1 0 1
vmp    vcp_s vcp1 0
vmn    vcn_s vcn1 0

vupsrc upsrc 0 dc 0 pulse(0 0 1n 30p 30p {tpw} 1n 4)
vdnsrc dnsrc 0 dc 0 pulse(0 0 1n 30p 30p {tpw} 1n 4)
XDUP   upsrc up1 vdd_lo 0 bench_drv
XDDN   dnsrc dn1 vdd_lo 0 bench_drv
XWUP   up1 0 cparasitic c=10f
XWDN   dn1 0 cparasitic c=10f

vt0    t0   0 0
vt1    t1   0 0
vt2    t2   0 0
vt3    t3   0 {vdd_lo}
vcal   cal  0 0
vappr  appr 0 0
vp0    p0   0 0
vp1    p1   0 0
vhold  hold 0 0
XCP1 up1 dn1 t0 t1 t2 t3 cal appr p0 p1 hold vcp1 vcn1 vcm1 vlo1 vhi1 icp1
+ vdd vdd_lo 0 cp

.control
set num_threads=1
option method=trap
op
let lo = v(vdd_lo)
set hi = "$&lo"

* ---- calibration and approach legs, codes 0 and 15 -------------------------
set ical_worst = 0
foreach code 0 15
  if $code = 0
    alter vt3 dc = 0
  else
    alter vt0 dc = $hi
    alter vt1 dc = $hi
    alter vt2 dc = $hi
    alter vt3 dc = $hi
  end
  op
  set in0 = "$&i(vmn)"
  alter vupsrc dc = $hi
  op
  let iup = i(vmn) - $in0
  set iup = "$&iup"
  alter vupsrc dc = 0
  alter vcal dc = $hi
  op
  let ical = i(vmn) - $in0
  set ical = "$&ical"
  alter vcal dc = 0
  alter vappr dc = $hi
  op
  let iappr = i(vmn) - $in0
  alter vappr dc = 0
  let err = ($ical * 144 / $iup - 1) * 100
  let appr_ratio = iappr / $ical
  if $iup < 100e-6
    let err = 999
  end
  let iup_ua = $iup * 1e6
  let ical_ua = $ical * 1e6
  echo "at code $code: I_CP $&iup_ua uA, I_cal $&ical_ua uA, error $&err %, approach ratio $&appr_ratio"
  if abs(err) > abs($ical_worst)
    set ical_worst = "$&err"
  end
  if $code = 0
    set icp_min = "$&iup_ua"
  else
    set icp_max = "$&iup_ua"
    set appr_r = "$&appr_ratio"
  end
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $hi
let ical_err_pct = $ical_worst
echo "ical_err_pct = $&ical_err_pct"
echo "icp_min_ua = $icp_min"
echo "icp_max_ua = $icp_max"
echo "appr_ratio = $appr_r"
.endc
.end
