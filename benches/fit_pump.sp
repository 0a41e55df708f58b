fit pump: trim currents, calibration legs, compliance, presets and C_f
* ---------------------------------------------------------------------------
* fit_pump.sp : pump and loop capacitor figures for the model fit
* ---------------------------------------------------------------------------
* A template: benches/fit.py fills the fields between @ signs.

.include @HEADER@
.include @NETLIST@

.option rshunt=1e12

* ============================================================================
* Supplies and bias
* ============================================================================
* Each pump has its own bias block, as in the pump benches.

vsup  vdd    0 {vdd}
vlo   vdd_lo 0 {vdd_lo}
Xbias1 vbn1 vcm1 vlo1 vhi1 icp1 vdd 0 bias
Xbias2 vbn2 vcm2 vlo2 vhi2 icp2 vdd 0 bias

.subckt fit_drv in out vdd_lo vss
XP1 mid in  vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XN1 mid in  vss    vss    sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XN2 out mid vss    vss    sg13_lv_nmos w=2u l=0.13u
.ends fit_drv

* ============================================================================
* Pump 1: control nodes held at vcm1 +- vc/2
* ============================================================================
* vhp is half of vc. The series sources read the current each node gives
* to the pump.

vhp  vhp 0 0
ehn  vhn 0 vhp 0 -1
evp  vcp_s vhp vcm1 0 1
evn  vcn_s vhn vcm1 0 1
vmp  vcp_s vcp1 0
vmn  vcn_s vcn1 0

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
XDUP   upsrc up1 vdd_lo 0 fit_drv
XDDN   dnsrc dn1 vdd_lo 0 fit_drv

vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vcal  cal  0 0
vappr appr 0 0
vp0   p0   0 0
vp1   p1   0 0
vhold hold 0 0
XCP1 up1 dn1 t0 t1 t2 t3 cal appr p0 p1 hold vcp1 vcn1 vcm1 vlo1 vhi1 icp1
+ vdd vdd_lo 0 cp

* ============================================================================
* Pump 2: on the loop capacitors, for the preset levels
* ============================================================================

vq0  q0 0 0
vq1  q1 0 0
vh2  h2 0 {vdd_lo}
vu2  u2 0 0
vd2  d2 0 0
vt3b t3b 0 {vdd_lo}
XCP2 u2 d2 0 0 0 t3b 0 0 q0 q1 h2 vcp2 vcn2 vcm2 vlo2 vhi2 icp2
+ vdd vdd_lo 0 cp
XCF2 vcp2 vcn2 0 cf

* ============================================================================
* C_f alone, by AC current
* ============================================================================

vcfp cfp 0 dc 1.2 ac 1
vcfn cfn 0 dc 1.2
XCF3 cfp cfn 0 cf

.control
set num_threads=1
op
let lo = v(vdd_lo)
set hi = "$&lo"

* ---- currents against vc at codes 0, 8 and 15 -----------------------------
* One DC sweep of vc for each leg (0 idle, 1 UP, 2 DN, 3 cal, 4 approach):
* fit.py takes each leg's current as its node's current less the idle
* sweep's. UP, DN and idle at code 15 sweep out to pins at 0.25 V, where
* fit.py finds the rails. The cal and approach legs run at code 8 alone,
* because each sweep costs about 2 s and the model takes them there.
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  if $code = 8
    alter vt3 dc = $hi
  end
  if $code = 15
    alter vt0 dc = $hi
    alter vt1 dc = $hi
    alter vt2 dc = $hi
    alter vt3 dc = $hi
  end
  foreach leg 0 1 2 3 4
    if $leg > 2 & $code <> 8
      continue
    end
    if $leg = 1
      alter vupsrc dc = $hi
    end
    if $leg = 2
      alter vdnsrc dc = $hi
    end
    if $leg = 3
      alter vcal dc = $hi
    end
    if $leg = 4
      alter vappr dc = $hi
    end
    if $code = 15 & $leg < 3
      dc vhp -1.15 1.15 0.05
    else
      dc vhp -0.2 0.2 0.1
    end
    wrdata @PREFIX@_c{$code}_l{$leg}.data i(vmp) i(vmn)
    alter vupsrc dc = 0
    alter vdnsrc dc = 0
    alter vcal dc = 0
    alter vappr dc = 0
  end
end
alter vhp dc = 0
op
let vcm_now = v(vcm1)
echo "vcm_v = $&vcm_now"

* ---- preset levels on the capacitors --------------------------------------
alter vq0 dc = $hi
op
let vpre = v(vcp2) - v(vcn2)
echo "preset_min_v = $&vpre"
alter vq0 dc = 0
alter vq1 dc = $hi
op
let vpre = v(vcp2) - v(vcn2)
echo "preset_mid_v = $&vpre"
alter vq0 dc = $hi
op
let vpre = v(vcp2) - v(vcn2)
echo "preset_max_v = $&vpre"

* ---- C_f a side at 1 MHz ---------------------------------------------------
ac lin 1 1meg 1meg
let cf_pf = abs(imag(i(vcfp))) / (2 * pi * 1e6) * 1e12
echo "cf_pf = $&cf_pf"
echo "fit_pump done"
.endc

.end
