cp bench: differential pump currents, charge match, common mode and presets
* ==========================================================================
* cp.sp  pump match, leak, calibration leg, common mode and presets
* ==========================================================================

.option rshunt=1e12
.param tpw=95p

* Only one pump is built at a time. Each part of the control section reads
* one pump, and the idle one doubled the cost of every DC point and
* transient. The control section sets pump = 2 and resets before the run on
* the capacitors.
.param pump=1

* ---- supplies and bias ---------------------------------------------------
* Each pump has its own bias block and supplies, so idd_ma is the held pump
* alone. The bias blocks share one supply of their own.

vsb    vddb    0 {vdd}

* ---- PFD stand-in --------------------------------------------------------
* Two kit inverters between each source and pin, as the PFD drives the pump.

.subckt bench_drv in out vdd_lo vss
XP1 mid in  vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XN1 mid in  vss    vss    sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XN2 out mid vss    vss    sg13_lv_nmos w=2u l=0.13u
.ends bench_drv

* ---- pump 1: control nodes held ------------------------------------------
.if (pump == 1)
vsup   vdd     0 {vdd}
vlo    vdd_lo  0 {vdd_lo}
Xbias1 vbn1 vcm1 vlo1 vhi1 icp1 vddb 0 bias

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

* ---- pump 2: on the loop capacitors --------------------------------------
.else
vsup2  vdd2    0 {vdd}
vlo2   vdd_lo2 0 {vdd_lo}
Xbias2 vbn2 vcm2 vlo2 vhi2 icp2 vddb 0 bias

* From its DC point at V_max with hold high: hold falls at 2 ns, V_min at
* 5 ns, V_max at 25 ns, V_min at 45 ns, release at 60 ns, cal ramp 65 to
* 95 ns, approach 95 to 115 ns, then twenty 200 ps UP pulses from 120 ns.

vq0    q0s  0 pwl(0 {vdd_lo} 60n {vdd_lo} 60.03n 0)
vq1    q1s  0 pwl(0 {vdd_lo} 5n {vdd_lo} 5.03n 0 25n 0 25.03n {vdd_lo} 45n {vdd_lo} 45.03n 0)
vh2    h2s  0 pwl(0 {vdd_lo} 2n {vdd_lo} 2.03n 0)
vc2    c2s  0 pwl(0 0 65n 0 65.03n {vdd_lo} 95n {vdd_lo} 95.03n 0)
va2    a2s  0 pwl(0 0 95n 0 95.03n {vdd_lo} 115n {vdd_lo} 115.03n 0)
vu2    u2s  0 pulse(0 {vdd_lo} 120n 30p 30p 170p 1n 20)
XDQ0   q0s  q0   vdd_lo2 0 bench_drv
XDQ1   q1s  q1   vdd_lo2 0 bench_drv
XDH2   h2s  h2   vdd_lo2 0 bench_drv
XDC2   c2s  c2   vdd_lo2 0 bench_drv
XDA2   a2s  a2   vdd_lo2 0 bench_drv
XDU2   u2s  u2   vdd_lo2 0 bench_drv
vt3b   t3b  0 {vdd_lo}
XCP2 u2 0 0 0 0 t3b c2 a2 q0 q1 h2 vcp2 vcn2 vcm2 vlo2 vhi2 icp2
+ vdd2 vdd_lo2 0 cp
XCF  vcp2 vcn2 0 cf
.endif

.control
set num_threads=1
option method=trap

* DC results kept across plots
setplot const
let idle_p = vector(3)
let idle_n = vector(3)
let k = 0

* ---- idle supply current, code 8 ------------------------------------------
op
let lo = v(vdd_lo)
set hi = "$&lo"
let idd_ma = -vsup#branch * 1000
let iddlo_ma = -vlo#branch * 1000
echo "idd_ma = $&idd_ma"
echo "iddlo_ma = $&iddlo_ma"

* ---- idle pin currents at vc -0.4, 0 and +0.4 V ------------------------------
* The static sinks, the hold run, the leak with hold low and the charge
* match each start from these three DC points, so each is solved once. The
* one at vc = 0 is the idle point above.
let const.idle_p[1] = i(vmp)
let const.idle_n[1] = i(vmn)
let const.k = 0
foreach vc_now -0.4 0.4
  let vhalf = $vc_now / 2
  let vnhalf = 0 - vhalf
  alter vhp dc = $&vhalf
  alter vhn dc = $&vnhalf
  op
  let const.idle_p[const.k] = i(vmp)
  let const.idle_n[const.k] = i(vmn)
  let const.k = const.k + 2
end
alter vhp dc = 0
alter vhn dc = 0

* ---- static sinks over vc, code 8 ------------------------------------------
* Each sink is its node's current with the sink on, less the idle current.
* Every op starts a new plot, so results carry over as strings.
set worst = 0
let const.k = 0
foreach vc_now -0.4 0 0.4
  let vhalf = $vc_now / 2
  let vnhalf = 0 - vhalf
  alter vhp dc = $&vhalf
  alter vhn dc = $&vnhalf
  let ip0 = const.idle_p[const.k]
  let in0 = const.idle_n[const.k]
  set ip0 = "$&ip0"
  set in0 = "$&in0"
  alter vupsrc dc = $hi
  op
  let iup = i(vmn) - $in0
  set iup = "$&iup"
  alter vupsrc dc = 0
  alter vdnsrc dc = $hi
  op
  let idn = i(vmp) - $ip0
  alter vdnsrc dc = 0
  let m_pct = abs($iup - idn) / ($iup + idn) * 200
  if $iup < 200e-6
    let m_pct = 999
  end
  if idn < 200e-6
    let m_pct = 999
  end
  if m_pct > $worst
    set worst = "$&m_pct"
  end
  let iup_ua = $iup * 1e6
  let idn_ua = idn * 1e6
  echo "vc = $vc_now : iup_ua = $&iup_ua idn_ua = $&idn_ua"
  if $vc_now = 0
    set icp_ua = "$&iup_ua"
  end
  let const.k = const.k + 1
end
alter vhp dc = 0
alter vhn dc = 0
let match_pct = $worst
echo "match_pct = $&match_pct"
echo "icp_ua = $icp_ua"


* ---- hold: every sink to the dump ------------------------------------------
let in0 = const.idle_n[1]
let ip0 = const.idle_p[1]
set in0 = "$&in0"
set ip0 = "$&ip0"
alter vhold dc = $hi
alter vupsrc dc = $hi
alter vdnsrc dc = $hi
alter vcal dc = $hi
op
let ihold_ua = (abs(i(vmn) - $in0) + abs(i(vmp) - $ip0)) * 1e6
echo "ihold_ua = $&ihold_ua"
alter vhold dc = 0
alter vupsrc dc = 0
alter vdnsrc dc = 0
alter vcal dc = 0

* ---- differential leak, no pulses -------------------------------------------
* The current that would move vc (vcn side less vcp side), with hold high and
* with hold low, at vc -0.4, 0 and +0.4 V. With hold low these are the idle
* points.
set leak_worst = 0
foreach hold_now 0 $hi
  alter vhold dc = $hold_now
  let const.k = 0
  foreach vc_now -0.4 0 0.4
    let vhalf = $vc_now / 2
    let vnhalf = 0 - vhalf
    alter vhp dc = $&vhalf
    alter vhn dc = $&vnhalf
    if $hold_now = 0
      let leak_now = (const.idle_n[const.k] - const.idle_p[const.k]) * 1e6
    else
      op
      let leak_now = (i(vmn) - i(vmp)) * 1e6
    end
    echo "hold = $hold_now vc = $vc_now : leak_ua = $&leak_now"
    if abs(leak_now) > abs($leak_worst)
      set leak_worst = "$&leak_now"
    end
    let const.k = const.k + 1
  end
end
alter vhold dc = 0
alter vhp dc = 0
alter vhn dc = 0
let leak_ua = abs($leak_worst)
echo "leak_ua = $&leak_ua"

* ---- charge match: four pulses at 1 GHz, code 8 -----------------------------
* Differential charge (vcn side less vcp side) of a lone UP train and of UP
* with DN, at vc -0.4, 0 and +0.4 V, less the idle current over the window.
* The idle charge comes from the operating point, because with no pulse the
* transient holds it exactly.
set qworst = 0
let const.k = 0
foreach vc_now -0.4 0 0.4
  let vhalf = $vc_now / 2
  let vnhalf = 0 - vhalf
  alter vhp dc = $&vhalf
  alter vhn dc = $&vnhalf
  alter @vdnsrc[pulse] = [ 0 0 1n 30p 30p 95p 1n 4 ]
  let q0 = const.idle_n[const.k] * 5n
  let qa = const.idle_p[const.k] * 5n
  let const.k = const.k + 1
  set qbase = "$&q0"
  set qbase_p = "$&qa"
  alter @vupsrc[pulse] = [ 0 $hi 1n 30p 30p 95p 1n 4 ]
  tran 1p 6n 0 1p
  let q1 = 0
  meas tran q1 integ i(vmn) from=0.8n to=5.8n
  let qb = 0
  meas tran qb integ i(vmp) from=0.8n to=5.8n
  let w_up = 0
  meas tran w_up trig v(up1) val=$hi/2 rise=1 targ v(up1) val=$hi/2 fall=1
  set q_lone = "$&q1"
  set q_lone_p = "$&qb"
  set w_up = "$&w_up"
  alter @vdnsrc[pulse] = [ 0 $hi 1n 30p 30p 95p 1n 4 ]
  tran 1p 6n 0 1p
  let q2 = 1
  meas tran q2 integ i(vmn) from=0.8n to=5.8n
  let qc = 0
  meas tran qc integ i(vmp) from=0.8n to=5.8n
  let w_dn = 0
  meas tran w_dn trig v(dn1) val=$hi/2 rise=1 targ v(dn1) val=$hi/2 fall=1
  let dq_lone = ($q_lone - $qbase) - ($q_lone_p - $qbase_p)
  let dq_both = (q2 - $qbase) - (qc - $qbase_p)
  let q_pct = abs(dq_both / dq_lone) * 100
  let q_lone_fc = dq_lone * 1e15 / 4
  * a lone UP pulse must carry at least half of I_CP x 100 ps
  if q_lone_fc < 0.5 * 100e-12 * $icp_ua * 1e-6 * 1e15
    let q_pct = 999
  end
  if $w_up < 50e-12
    let q_pct = 999
  end
  if w_dn < 50e-12
    let q_pct = 999
  end
  let w_up_ps = $w_up * 1e12
  let w_dn_ps = w_dn * 1e12
  let q_signed = dq_both / dq_lone * 100
  echo "vc = $vc_now : q_up_fc = $&q_lone_fc qmatch_signed_pct = $&q_signed up_width_ps = $&w_up_ps dn_width_ps = $&w_dn_ps"
  if q_pct > $qworst
    set qworst = "$&q_pct"
  end
  if $vc_now = 0
    set wup0 = "$&w_up_ps"
    set wdn0 = "$&w_dn_ps"
    set qfc0 = "$&q_lone_fc"
  end
end
alter vhp dc = 0
alter vhn dc = 0
let qmatch_worst_pct = $qworst
let up_width_ps = $wup0
let dn_width_ps = $wdn0
let q_up_fc = $qfc0
echo "qmatch_worst_pct = $&qmatch_worst_pct"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "q_up_fc = $&q_up_fc"

* ---- presets, cal ramp, approach and acquisition on the capacitors ----------
alterparam pump = 2
reset
tran 5p 142n 0 5p
let vc2 = v(vcp2) - v(vcn2)
let cm_err = abs((v(vcp2) + v(vcn2)) / 2 - v(vcm2)) * 1000
let err_min = abs(vc2 - (v(vlo2) - v(vhi2)))
let err_max = abs(vc2 - (v(vhi2) - v(vlo2)))
let t_q1f = 0
let t_q1r = 0
let t_min = 0
let t_max = 0
meas tran t_q1f when v(q1)=$hi/2 fall=1
meas tran t_q1r when v(q1)=$hi/2 rise=1
meas tran t_min when err_min=0.01 fall=last from=5n to=25n
meas tran t_max when err_max=0.01 fall=last from=25n to=45n
let cm_preset = 999
let cm_cal = 999
let cm_acq = 999
meas tran cm_preset max cm_err from=1n to=62n
meas tran cm_cal max cm_err from=62n to=118n
meas tran cm_acq max cm_err from=118n to=142n
let vc_rel = 0
let vc_cal = 0
let vc_appr = 0
let vc_end = 0
meas tran vc_rel find vc2 at=64n
meas tran vc_cal find vc2 at=95n
meas tran vc_appr find vc2 at=115n
meas tran vc_end find vc2 at=141n
let preset_min_ns = (t_min - t_q1f) * 1e9
let preset_max_ns = (t_max - t_q1r) * 1e9
let preset_ns = preset_min_ns
if preset_max_ns > preset_ns
  let preset_ns = preset_max_ns
end
* each settling must follow its own preset edge
if preset_min_ns < 0.1
  let preset_ns = 999
end
if preset_max_ns < 0.1
  let preset_ns = 999
end
let cm_err_mv = cm_preset
if cm_cal > cm_err_mv
  let cm_err_mv = cm_cal
end
if cm_acq > cm_err_mv
  let cm_err_mv = cm_acq
end
* the cal ramp and the burst must each have moved vc up
if vc_appr - vc_rel < 0.02
  let cm_err_mv = 999
end
if vc_end - vc_appr < 0.3
  let cm_err_mv = 999
end
echo "preset_ns = $&preset_ns"
echo "preset_min_ns = $&preset_min_ns"
echo "preset_max_ns = $&preset_max_ns"
echo "cm_err_mv = $&cm_err_mv"
echo "cm_preset_mv = $&cm_preset"
echo "cm_cal_mv = $&cm_cal"
echo "cm_acq_mv = $&cm_acq"
echo "vc_release_v = $&vc_rel"
echo "vc_cal_v = $&vc_cal"
echo "vc_appr_v = $&vc_appr"
echo "vc_end_v = $&vc_end"
.endc
.end
