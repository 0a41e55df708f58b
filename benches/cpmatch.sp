cpmatch bench: static match of the pump sinks and source pair, for mismatch samples
* ==========================================================================
* cpmatch.sp  sink match and source pair match of the pump at DC
* ==========================================================================

.option rshunt=1e12

* ---- supplies and bias ---------------------------------------------------
* Each pump has its own bias block, so no pump sees another's reference.

vsup   vdd    0 {vdd}
vlo    vdd_lo 0 {vdd_lo}
vsb    vddb   0 {vdd}
Xbias1 vbn1 vcm1 vlo1 vhi1 icp1 vddb 0 bias
Xbias2 vbn2 vcm2 vlo2 vhi2 icp2 vddb 0 bias
Xbias3 vbn3 vcm3 vlo3 vhi3 icp3 vddb 0 bias

* ---- PFD stand-in --------------------------------------------------------
* Two kit inverters between each level and pin, as the PFD drives the pump.

.subckt cpmatch_drv in out vdd_lo vss
XP1 mid in  vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XN1 mid in  vss    vss    sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XN2 out mid vss    vss    sg13_lv_nmos w=2u l=0.13u
.ends cpmatch_drv

* ---- trim code 8 and idle controls -----------------------------------------
vt0    t0   0 0
vt1    t1   0 0
vt2    t2   0 0
vt3    t3   0 {vdd_lo}
vcal   cal  0 0
vappr  appr 0 0
vp0    p0   0 0
vp1    p1   0 0
vhold  hold 0 0

* ============================================================================
* Pump 1: sinks, control nodes held
* ============================================================================
* vcp and vcn sit vc/2 either side of vcm1, and UP and DN are both on. Each
* sink is read as its switch current, which is what the node gains when the
* sink turns on, less the unchanged keep-alive.

vhp    vhp 0 0
ehn    vhn 0 vhp 0 -1
evp    vcp_s vhp vcm1 0 1
evn    vcn_s vhn vcm1 0 1
vmp    vcp_s vcp1 0
vmn    vcn_s vcn1 0

vupsrc upsrc 0 dc {vdd_lo}
vdnsrc dnsrc 0 dc {vdd_lo}
XDUP   upsrc up1 vdd_lo 0 cpmatch_drv
XDDN   dnsrc dn1 vdd_lo 0 cpmatch_drv

XCP1 up1 dn1 t0 t1 t2 t3 cal appr p0 p1 hold vcp1 vcn1 vcm1 vlo1 vhi1 icp1
+ vdd vdd_lo 0 cp

* ============================================================================
* Pumps 2 and 3: sources under their own common-mode loop
* ============================================================================
* A floating source holds vcp - vcn at 0 V and the pump's own loop sets the
* common mode, so the sources run at the current their nodes draw. Pump 2
* carries two 15 kohm loads, about the sinks' mean current in lock
* (611 uA for 135 ps of each 1 ns cycle, 82 uA a side). Pump 3 is idle.

vup2   up2 0 0
vdn2   dn2 0 0
vdf2   vcp2 vcn2 dc 0
XRL2p  vcp2 0 0 rppd w=1u l=56u
XRL2n  vcn2 0 0 rppd w=1u l=56u
XCP2 up2 dn2 t0 t1 t2 t3 cal appr p0 p1 hold vcp2 vcn2 vcm2 vlo2 vhi2 icp2
+ vdd vdd_lo 0 cp

vdf3   vcp3 vcn3 dc 0
XCP3 up2 dn2 t0 t1 t2 t3 cal appr p0 p1 hold vcp3 vcn3 vcm3 vlo3 vhi3 icp3
+ vdd vdd_lo 0 cp

.control
set num_threads=1

* ---- sources: drain currents of the pair, loaded and idle ----
op
let isp = @n.xcp2.xspp.nsg13_hv_pmos[ids]
let isn = @n.xcp2.xspn.nsg13_hv_pmos[ids]
let isp3 = @n.xcp3.xspp.nsg13_hv_pmos[ids]
let isn3 = @n.xcp3.xspn.nsg13_hv_pmos[ids]
let src_match_pct = (isn - isp) / (isn + isp) * 200
let src_idle_match_pct = (isn3 - isp3) / (isn3 + isp3) * 200
let src_ua = (isn + isp) / 2 * 1e6
let src_idle_ua = (isn3 + isp3) / 2 * 1e6
let leak_idle_na = i(vdf3) * 1e9
let cm_loaded_mv = ((v(vcp2) + v(vcn2)) / 2 - v(vcm2)) * 1000
let cm_idle_mv = ((v(vcp3) + v(vcn3)) / 2 - v(vcm3)) * 1000
if isp < 40e-6 | isn < 40e-6
  echo "cpmatch: loaded sources below 40 uA; source figure forced to fail"
  let src_match_pct = 999
end
if isp3 < 1e-6 | isn3 < 1e-6
  echo "cpmatch: idle sources off; idle source figure forced to fail"
  let src_idle_match_pct = 999
end
set src_match = "$&src_match_pct"
set src_idle_match = "$&src_idle_match_pct"
set src_ua = "$&src_ua"
set src_idle_ua = "$&src_idle_ua"
set leak_idle = "$&leak_idle_na"
set cm_loaded = "$&cm_loaded_mv"
set cm_idle = "$&cm_idle_mv"

* ---- sinks at vc = -0.4, 0 and +0.4 V ----
save all @n.xcp1.xsu.xson.nsg13_lv_nmos[ids] @n.xcp1.xsd.xson.nsg13_lv_nmos[ids]
dc vhp -0.2 0.2 0.2
let iup = @n.xcp1.xsu.xson.nsg13_lv_nmos[ids]
let idn = @n.xcp1.xsd.xson.nsg13_lv_nmos[ids]
let match = (iup - idn) / (iup + idn) * 200
if length(iup) <> 3 | length(idn) <> 3
  let match = vector(3)*0 + 999
end
let vc_swept = vector(3)*0.4 - 0.4
let k = 0
while k < 3
  if iup[k] < 200e-6 | idn[k] < 200e-6
    let match[k] = 999
  end
  let vcx = vc_swept[k]
  let iu = iup[k]*1e6
  let id = idn[k]*1e6
  echo "vc = $&vcx : iup_ua = $&iu idn_ua = $&id"
  let k = k + 1
end

* ---- figures ----
let m = match[0]
echo "sink_match_neg_pct = $&m"
let m = match[1]
echo "sink_match_zero_pct = $&m"
let m = match[2]
echo "sink_match_pos_pct = $&m"
echo "src_match_pct = $src_match"
echo "src_ua = $src_ua"
echo "src_idle_match_pct = $src_idle_match"
echo "src_idle_ua = $src_idle_ua"
echo "leak_idle_na = $leak_idle"
echo "cm_loaded_mv = $cm_loaded"
echo "cm_idle_mv = $cm_idle"
.endc

.end
