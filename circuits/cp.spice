* ==========================================================================
* cp.spice  differential current-steering charge pump
* ==========================================================================

* ---- 1.2 V gates ---------------------------------------------------------

.subckt cp_inv in out vdd_lo vss
XMP out in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XMN out in vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_inv

.subckt cp_nor2 a b out vdd_lo vss
XMPA mid a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u   ; series pair: twice the inverter
XMPB out b mid    vdd_lo sg13_lv_pmos w=4u l=0.13u
XMNA out a vss    vss    sg13_lv_nmos w=1u l=0.13u
XMNB out b vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_nor2

.subckt cp_nand2 a b out vdd_lo vss
XMPA out a vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMPB out b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMNA out a mid    vss    sg13_lv_nmos w=1u l=0.13u
XMNB mid b vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_nand2

* Final switch drivers rise fast and fall slowly, so at either edge both
* switches conduct for a moment and the sink's tail is never left open.
.subckt cp_invsk in out vdd_lo vss
XMP out in vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u   ; fast rise into the switch gate
XMN out in vss    vss    sg13_lv_nmos w=1.5u l=0.13u ; slower fall
.ends cp_invsk

* switch drive: on = in and not hold, off = not on
.subckt cp_drv in hold_b on off vdd_lo vss
XPA x   in     vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u  ; nand sized for a fan-out of three
XPB x   hold_b vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u
XNA x   in     mid    vss    sg13_lv_nmos w=4u l=0.13u
XNB mid hold_b vss    vss    sg13_lv_nmos w=4u l=0.13u
XPY y   x      vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XNY y   x      vss    vss    sg13_lv_nmos w=2u l=0.13u
XON x   on  vdd_lo vss cp_invsk
XOF y   off vdd_lo vss cp_invsk
.ends cp_drv

* ---- steering sink -------------------------------------------------------
* One sink of 144 units from the trim line, steered by lv switches under hv
* cascodes into the control node or the dump. UP and DN use this cell alike.
* The cascodes keep the switches' drains where they are whatever vc is, so
* the current split while both switches conduct is the same for UP and DN.
* Each cascode also carries a keep-alive current of two units, because an
* idle cascode floats up and later returns its charge slowly from vcn.

.subckt cp_sink out dump on off vbs vcas vss
XMS  tail vbs  vss  vss sg13_hv_nmos w=576u l=2u ng=72   ; 144 units: I_CP
XSON son  on   tail vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 1.2 V gate
XSOF sof  off  tail vss sg13_lv_nmos w=10u l=0.13u ng=2  ; twin of XSON
XCON out  vcas son  vss sg13_hv_nmos w=200u l=0.5u ng=20 ; source near 0.5 V at I_CP
XCOF dump vcas sof  vss sg13_hv_nmos w=200u l=0.5u ng=20 ; twin of XCON
XKON son  vbs  vss  vss sg13_hv_nmos w=8u l=2u           ; 2 units keep-alive
XKOF sof  vbs  vss  vss sg13_hv_nmos w=8u l=2u           ; twin of XKON
XWT  tail vss cparasitic c=20f
XWON son  vss cparasitic c=10f
XWOF sof  vss cparasitic c=10f
.ends cp_sink

* ---- pump ----------------------------------------------------------------

.subckt cp up dn trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold
+ vcp vcn vcm vpre_lo vpre_hi icp vdd vdd_lo vss

* reference: icp into a 10-unit diode, 5 uA a unit
XNR   icp  icp  vss vss sg13_hv_nmos w=40u l=2u ng=10       ; 10 units
XCBR  icp  vss cap_cmim w=18.3u l=18.3u                     ; 0.5 pF bias decoupling

* trim DAC: 5 uA x (8 + code) into the pmos diode
XNDB  db   icp    vss vss sg13_hv_nmos w=32u l=2u ng=8      ; base: 8 units
XSDB  vbp  vdd_lo db  vss sg13_hv_nmos w=16u l=0.5u ng=2    ; always on: twin of XSD3
XND0  d0   icp    vss vss sg13_hv_nmos w=4u l=2u            ; 1 unit
XSD0  vbp  trim0  d0  vss sg13_hv_nmos w=2u l=0.5u
XND1  d1   icp    vss vss sg13_hv_nmos w=8u l=2u ng=2       ; 2 units
XSD1  vbp  trim1  d1  vss sg13_hv_nmos w=4u l=0.5u
XND2  d2   icp    vss vss sg13_hv_nmos w=16u l=2u ng=4      ; 4 units
XSD2  vbp  trim2  d2  vss sg13_hv_nmos w=8u l=0.5u
XND3  d3   icp    vss vss sg13_hv_nmos w=32u l=2u ng=8      ; 8 units
XSD3  vbp  trim3  d3  vss sg13_hv_nmos w=16u l=0.5u ng=2
XPD   vbp  vbp    vdd vdd sg13_hv_pmos w=60u l=1u ng=6      ; diode, 40 to 115 uA
XPK   vbs  vbp    vdd vdd sg13_hv_pmos w=60u l=1u ng=6      ; twin of XPD: copy to the sink line
XNS   vbs  vbs    vss vss sg13_hv_nmos w=72u l=2u ng=9      ; 18 units: I_CP / 144 each
XCBP  vdd  vbp cap_cmim w=18.3u l=18.3u
XCBS  vbs  vss cap_cmim w=18.3u l=18.3u

* switch drive
XIH   hold hold_b vdd_lo vss cp_inv
XDU   up   hold_b up_on  up_off  vdd_lo vss cp_drv
XDD   dn   hold_b dn_on  dn_off  vdd_lo vss cp_drv
XDC   cal  hold_b cal_on cal_off vdd_lo vss cp_drv
XDA   appr hold_b apr_on apr_off vdd_lo vss cp_drv

* UP sinks from vcn, DN from vcp
XSU   vcn  dump up_on up_off vbs vpre_hi vss cp_sink
XSD   vcp  dump dn_on dn_off vbs vpre_hi vss cp_sink

* calibration and approach legs, lengthening
XMC   tc   vbs     vss vss sg13_hv_nmos w=4u l=2u           ; 1 unit: I_CP / 144
XSCN  vcn  cal_on  tc  vss sg13_lv_nmos w=0.5u l=0.5u
XSCF  dump cal_off tc  vss sg13_lv_nmos w=0.5u l=0.5u
XMA   ta   vbs     vss vss sg13_hv_nmos w=32u l=2u ng=4     ; 8 units: 8 x I_cal
XSAN  vcn  apr_on  ta  vss sg13_lv_nmos w=1u l=0.5u
XSAF  dump apr_off ta  vss sg13_lv_nmos w=1u l=0.5u

* ---- dump ----------------------------------------------------------------
* A pmos level shift above vcm and an nmos follower hold the dump near vcm.

XPLS  gd   vbc1 vdd  vdd sg13_lv_pmos w=4.4u l=0.5u         ; 20 uA: twin density of XBC1
XPLF  vss  vcm  gd   vdd sg13_hv_pmos w=28u l=0.5u ng=2     ; level shift up by a pmos vsg
XNDF  vdd  gd   dump vss sg13_hv_nmos w=320u l=0.5u ng=32   ; both sinks' off current, 1.3 mA
XNBL  dump icp  vss  vss sg13_hv_nmos w=32u l=2u ng=8       ; 40 uA bleed: follower on in lock
XCDP  dump vss cap_cmim w=25.8u l=25.8u                     ; 1 pF reservoir
XCGD  gd   vss cap_cmim w=12.9u l=12.9u

* ---- common-mode loop ----------------------------------------------------
* Followers and an RC pair average vcp and vcn, against a follower of vcm.
* The average side of the pair sets the sources and the vcm side sets the
* standing sinks, so a common-mode error moves both.

XFP   vdd  vcp  fp  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; gate only on vcp
XFN   vdd  vcn  fn  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; twin of XFP
XFR   vdd  vcm  fr  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; twin of XFP, on vcm
XIFP  fp   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10       ; 10 units: 50 uA
XIFN  fn   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10
XIFR  fr   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10
XRAP  fp   fm   vss rppd w=1u l=75u                         ; 20 kohm
XRAN  fn   fm   vss rppd w=1u l=75u
XCAP  fp   fm   cap_cmim w=18.3u l=18.3u                    ; 0.5 pF: the average at speed
XCAN  fn   fm   cap_cmim w=18.3u l=18.3u

XPT1  vbt  vbt  vdd vdd sg13_hv_pmos w=8u l=0.5u            ; 20 uA
XIPT  vbt  icp  vss vss sg13_hv_nmos w=16u l=2u ng=4        ; 4 units
XPT2  at   vbt  vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8      ; 200 uA tail
XAA   na   fm   at  vdd sg13_lv_pmos w=120u l=0.5u ng=12    ; 100 uA a side, near weak inversion
XAB   nb   fr   at  vdd sg13_lv_pmos w=120u l=0.5u ng=12    ; twin of XAA
XNA   na   na   vss vss sg13_lv_nmos w=10u l=1u
XNB   nb   nb   vss vss sg13_lv_nmos w=10u l=1u             ; twin of XNA

* sources: 4 x the average side, cascoded
XNA2  ps2  na   vss vss sg13_lv_nmos w=10u l=1u             ; twin of XNA
XNA2C ps   vpre_hi ps2 vss sg13_hv_nmos w=20u l=0.5u ng=2   ; keeps the lv mirror under 1.2 V
XPS   ps   ps   vdd vdd sg13_lv_pmos w=22u l=0.5u ng=2
XSPP  spp  ps   vdd vdd sg13_lv_pmos w=88u l=0.5u ng=8      ; 400 uA
XSPN  spn  ps   vdd vdd sg13_lv_pmos w=88u l=0.5u ng=8      ; twin of XSPP
XSCP  vcp  vbc  spp vdd sg13_hv_pmos w=230u l=0.5u ng=23    ; cascode, 0.35 V left at vcp = 1.45 V
XSCN  vcn  vbc  spn vdd sg13_hv_pmos w=230u l=0.5u ng=23    ; twin of XSCP

* standing sinks: 4 x the vcm side, cascoded
XKP   kp   nb   vss vss sg13_lv_nmos w=40u l=1u ng=4        ; 400 uA
XKN   kn   nb   vss vss sg13_lv_nmos w=40u l=1u ng=4        ; twin of XKP
XKCP  vcp  vpre_hi kp vss sg13_hv_nmos w=130u l=0.5u ng=13
XKCN  vcn  vpre_hi kn vss sg13_hv_nmos w=130u l=0.5u ng=13  ; twin of XKCP

* cascode bias: one vsg of each source device below vdd
XBC1  vbc1 vbc1 vdd  vdd sg13_lv_pmos w=4.4u l=0.5u         ; source density at 20 uA
XBC2  vbc  vbc  vbc1 vdd sg13_hv_pmos w=11.5u l=0.5u        ; cascode density at 20 uA
XIBC  vbc  icp  vss  vss sg13_hv_nmos w=16u l=2u ng=4       ; 4 units
XCBC  vdd  vbc cap_cmim w=12.9u l=12.9u

* ---- presets -------------------------------------------------------------
* preset[1:0]: 01 V_min, 10 V_mid, 11 V_max, 00 released. A differential
* transconductor drives vc to the selected pair of levels. It sinks and
* sources equal totals, so it leaves the common mode to the loop above. The
* levels only reach pmos pass gates, which stay off at a 1.2 V gate. Their
* wells sit on the target node: at vdd the body effect left them barely on
* at 1.0 V.

XIP0  preset0 p0b  vdd_lo vss cp_inv
XIP1  preset1 p1b  vdd_lo vss cp_inv
XNLO  preset0 p1b  slo_b vdd_lo vss cp_nand2                ; 01
XNMI  p0b preset1  smi_b vdd_lo vss cp_nand2                ; 10
XNHI  preset0 preset1 shi_b vdd_lo vss cp_nand2             ; 11
XNEN  preset0 preset1 en_b vdd_lo vss cp_nor2
XIEN  en_b en vdd_lo vss cp_inv

XTPL  vpre_lo slo_b tp tp  sg13_hv_pmos w=10u l=0.5u        ; vcp targets
XTPM  vcm     smi_b tp tp  sg13_hv_pmos w=10u l=0.5u
XTPH  vpre_hi shi_b tp tp  sg13_hv_pmos w=10u l=0.5u
XTNL  vpre_hi slo_b tn tn  sg13_hv_pmos w=10u l=0.5u        ; vcn targets
XTNM  vcm     smi_b tn tn  sg13_hv_pmos w=10u l=0.5u
XTNH  vpre_lo shi_b tn tn  sg13_hv_pmos w=10u l=0.5u

XGA1  vcn  tp  ga  vss sg13_lv_nmos w=40u l=0.5u ng=4       ; 250 uA a side
XGA2  vcp  vcp ga  vss sg13_lv_nmos w=40u l=0.5u ng=4       ; twin of XGA1
XGB1  vcp  tn  gb  vss sg13_lv_nmos w=40u l=0.5u ng=4       ; twin of XGA1
XGB2  vcn  vcn gb  vss sg13_lv_nmos w=40u l=0.5u ng=4       ; twin of XGA1
XGSA  ga   en  gat vss sg13_lv_nmos w=10u l=0.13u ng=2
XGSB  gb   en  gbt vss sg13_lv_nmos w=10u l=0.13u ng=2
XGTA  gat  icp vss vss sg13_hv_nmos w=400u l=2u ng=50       ; 100 units: 500 uA
XGTB  gbt  icp vss vss sg13_hv_nmos w=400u l=2u ng=50

* sources, on only while a preset is on
* Released, a 2.5 V pull-up holds the sources' gates at vdd, because their
* gate line alone drifted off for several ns and lifted the common mode.
XGSR  gr   en  grt vss sg13_lv_nmos w=2u l=0.13u
XGTR  grt  icp vss vss sg13_hv_nmos w=40u l=2u ng=10        ; 10 units: 50 uA
XGRC  gd2  vpre_hi gr vss sg13_hv_nmos w=4u l=0.5u          ; keeps the lv switch under 1.2 V
XGPD  gd2  gd2 vdd vdd sg13_hv_pmos w=7u l=0.5u            ; diode, 50 uA
XGPP  vcp  gd2 vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7       ; 500 uA
XGPN  vcn  gd2 vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7       ; twin of XGPP
XLN   pu   en_b vss vss sg13_hv_nmos w=4u l=0.5u
XLP   pu   vbt vdd vdd sg13_hv_pmos w=8u l=0.5u             ; 20 uA while released
XGPU  gd2  pu  vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4       ; sources off within 1 ns

* ---- wire loads ----------------------------------------------------------

XWDP  dump vss cparasitic c=20f
XWCP  vcp  vss cparasitic c=20f
XWCN  vcn  vss cparasitic c=20f
XWFM  fm   vss cparasitic c=5f
XWPS  ps   vss cparasitic c=10f
XWTP  tp   vss cparasitic c=5f
XWTN  tn   vss cparasitic c=5f
.ends cp
