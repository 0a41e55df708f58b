* ==========================================================================
* cp.spice  differential current-steering charge pump
* ==========================================================================

* ---- 1.2 V gates ---------------------------------------------------------

.subckt cp_inv in out vdd_lo vss
XMP out in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u     ; 2:1 for even edges
XMN out in vss    vss    sg13_lv_nmos w=1u l=0.13u     ; minimum logic gate
.ends cp_inv

.subckt cp_nor2 a b out vdd_lo vss
XMPA mid a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u   ; series pair: twice the inverter
XMPB out b mid    vdd_lo sg13_lv_pmos w=4u l=0.13u     ; twin of XMPA
XMNA out a vss    vss    sg13_lv_nmos w=1u l=0.13u     ; parallel pull-downs: one wide enough alone
XMNB out b vss    vss    sg13_lv_nmos w=1u l=0.13u     ; twin of XMNA
.ends cp_nor2

.subckt cp_nand2 a b out vdd_lo vss
XMPA out a vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u     ; parallel pull-ups: static decode
XMPB out b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u     ; twin of XMPA
XMNA out a mid    vss    sg13_lv_nmos w=1u l=0.13u     ; series pair, static decode
XMNB mid b vss    vss    sg13_lv_nmos w=1u l=0.13u     ; twin of XMNA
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
XPB x   hold_b vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u ; twin of XPA
XNA x   in     mid    vss    sg13_lv_nmos w=4u l=0.13u ; series pair twice the inverter: fast fall
XNB mid hold_b vss    vss    sg13_lv_nmos w=4u l=0.13u ; twin of XNA
XPY y   x      vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ; drives the next stage: fanout about 3
XNY y   x      vss    vss    sg13_lv_nmos w=2u l=0.13u ; 2:1 for even edges
XON x   on  vdd_lo vss cp_invsk
XOF y   off vdd_lo vss cp_invsk                        ; twin of XON
.ends cp_drv

* level shift to 2.5 V: out follows in, out_b its complement
.subckt cp_ls in in_b out out_b vdd vss
XN1 out_b in    vss vss sg13_hv_nmos w=8u l=0.5u       ; strong pull-down at a 1.2 V gate wins over the latch
XN2 out   in_b  vss vss sg13_hv_nmos w=8u l=0.5u       ; twin of XN1
XP1 out_b out   vdd vdd sg13_hv_pmos w=2u l=0.5u   ; weak against the nmos at a 1.2 V gate
XP2 out   out_b vdd vdd sg13_hv_pmos w=2u l=0.5u       ; twin of XP1
.ends cp_ls

* ---- steering sink -------------------------------------------------------
* One sink of 144 units from the trim line, steered by lv switches under hv
* cascodes into the control node or the dump. UP and DN use this cell alike.
* The cascodes keep the switches' drains where they are whatever vc is, so
* the current split while both switches conduct is the same for UP and DN.
* Each cascode also carries a keep-alive current of two units, because an
* idle cascode floats up and later returns its charge slowly from vcn.
* The unit is 4 um long. At 2 um the threshold and the kit's flat length
* error of the two sinks left UP and DN 1.1 % apart at 3 sigma.

.subckt cp_sink out dump on off vbs vcas vss
XMS  tail vbs  vss  vss sg13_hv_nmos w=576u l=4u ng=72   ; 144 units: I_CP
XSON son  on   tail vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 1.2 V gate
XSOF sof  off  tail vss sg13_lv_nmos w=10u l=0.13u ng=2  ; twin of XSON
XCON out  vcas son  vss sg13_hv_nmos w=320u l=0.8u ng=32 ; long against DIBL: UP and DN charge equal at vc = +-0.4 V
XCOF dump vcas sof  vss sg13_hv_nmos w=320u l=0.8u ng=32 ; twin of XCON
XKON son  vbs  vss  vss sg13_hv_nmos w=8u l=4u           ; 2 units keep-alive
XKOF sof  vbs  vss  vss sg13_hv_nmos w=8u l=4u           ; twin of XKON
XWT  tail vss cparasitic c=20f                         ; route of the sink tail
XWON son  vss cparasitic c=10f                         ; switch to cascode route
XWOF sof  vss cparasitic c=10f                         ; twin of XWON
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
XSD0  vbp  trim0  d0  vss sg13_hv_nmos w=2u l=0.5u     ; 1 unit switch
XND1  d1   icp    vss vss sg13_hv_nmos w=8u l=2u ng=2       ; 2 units
XSD1  vbp  trim1  d1  vss sg13_hv_nmos w=4u l=0.5u     ; 2 unit switch
XND2  d2   icp    vss vss sg13_hv_nmos w=16u l=2u ng=4      ; 4 units
XSD2  vbp  trim2  d2  vss sg13_hv_nmos w=8u l=0.5u     ; 4 unit switch
XND3  d3   icp    vss vss sg13_hv_nmos w=32u l=2u ng=8      ; 8 units
XSD3  vbp  trim3  d3  vss sg13_hv_nmos w=16u l=0.5u ng=2 ; 8 unit switch
XPD   vbp  vbp    vdd vdd sg13_hv_pmos w=60u l=1u ng=6      ; diode, 40 to 115 uA
XPK   vbs  vbp    vdd vdd sg13_hv_pmos w=60u l=1u ng=6      ; twin of XPD: copy to the sink line
XNS   vbs  vbs    vss vss sg13_hv_nmos w=72u l=4u ng=9      ; 18 units: I_CP / 144 each
XCBP  vdd  vbp cap_cmim w=18.3u l=18.3u                ; 0.5 pF to vdd: the diode's vsg held
XCBS  vbs  vss cap_cmim w=18.3u l=18.3u                ; 0.5 pF sink line decoupling

* switch drive
XIH   hold hold_b vdd_lo vss cp_inv
XDU   up   hold_b up_on  up_off  vdd_lo vss cp_drv
XDD   dn   hold_b dn_on  dn_off  vdd_lo vss cp_drv     ; twin of XDU
XDC   cal  hold_b cal_on cal_off vdd_lo vss cp_drv     ; the UP and DN driver cell for the calibration leg
XDA   appr hold_b apr_on apr_off vdd_lo vss cp_drv     ; the same driver cell for the approach leg

* UP sinks from vcn, DN from vcp
XSU   vcn  dump up_on up_off vbs vpre_hi vss cp_sink
XSD   vcp  dump dn_on dn_off vbs vpre_hi vss cp_sink   ; twin of XSU

* calibration and approach legs, lengthening
XMC   tc   vbs     vss vss sg13_hv_nmos w=4u l=4u           ; 1 unit: I_CP / 144
XCLN  vcn  cal_on  tc  vss sg13_lv_nmos w=0.5u l=0.5u  ; small: carries I_cal only
XCLF  dump cal_off tc  vss sg13_lv_nmos w=0.5u l=0.5u  ; twin of XCLN
XMA   ta   vbs     vss vss sg13_hv_nmos w=32u l=4u ng=4     ; 8 units: 8 x I_cal
XSAN  vcn  apr_on  ta  vss sg13_lv_nmos w=1u l=0.5u    ; carries 8 x I_cal
XSAF  dump apr_off ta  vss sg13_lv_nmos w=1u l=0.5u    ; twin of XSAN

* ---- dump ----------------------------------------------------------------
* A pmos level shift above vcm and an nmos follower hold the dump near vcm.

XPLS  gd   vbc1 vdd  vdd sg13_lv_pmos w=4.4u l=0.5u         ; 20 uA: twin density of XBC1
XPLF  vss  vcm  gd   vdd sg13_hv_pmos w=28u l=0.5u ng=2     ; level shift up by a pmos vsg
XNDF  vdd  gd   dump vss sg13_hv_nmos w=320u l=0.5u ng=32   ; both sinks' off current, 1.3 mA
XNBL  dump icp  vss  vss sg13_hv_nmos w=32u l=2u ng=8       ; 40 uA bleed: follower on in lock
XCDP  dump vss cap_cmim w=25.8u l=25.8u                     ; 1 pF reservoir
XCGD  gd   vss cap_cmim w=12.9u l=12.9u                ; 0.25 pF: holds the dump gate line

* ---- common-mode sense ---------------------------------------------------
* Followers and an RC pair average vcp and vcn against a follower of vcm,
* so the control nodes carry gates only.

XFP   vdd  vcp  fp  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; gate only on vcp
XFN   vdd  vcn  fn  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; twin of XFP
XFR   vdd  vcm  fr  vss sg13_hv_nmos w=50u l=0.5u ng=5      ; twin of XFP, on vcm
XIFP  fp   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10       ; 10 units: 50 uA
XIFN  fn   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10       ; twin of XIFP
XIFR  fr   icp  vss vss sg13_hv_nmos w=40u l=2u ng=10       ; twin of XIFP
XRAP  fp   fm   vss rppd w=1u l=75u                         ; 20 kohm
XRAN  fn   fm   vss rppd w=1u l=75u                         ; twin of XRAP
XCAP  fp   fm   cap_cmim w=18.3u l=18.3u                    ; 0.5 pF: the average at speed
XCAN  fn   fm   cap_cmim w=18.3u l=18.3u                    ; twin of XCAP

* ---- common-mode amplifier -----------------------------------------------
* A resistor-loaded preamplifier ahead of the pair gives the loop its gain.
* The source gate diode carries 4 x (I_a - I_b) + I_off, so the sources idle
* at a quarter of I_off a side with no standing sink under them.

XPT1  vbt  vbt  vdd vdd sg13_hv_pmos w=8u l=0.5u            ; 20 uA
XIPT  vbt  icp  vss vss sg13_hv_nmos w=16u l=2u ng=4        ; 4 units
XPT3  aq   vbt  vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4      ; 100 uA preamplifier tail
XQA   qa   fm   aq  vdd sg13_lv_pmos w=30u l=0.25u ng=3     ; 50 uA a side, small gate on fm
XQB   qb   fr   aq  vdd sg13_lv_pmos w=30u l=0.25u ng=3     ; twin of XQA
XRQA  qa   vss  vss rppd w=1u l=22.5u                       ; 6 kohm: gain near 4
XRQB  qb   vss  vss rppd w=1u l=22.5u                       ; twin of XRQA
XPT2  at   vbt  vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4      ; 100 uA tail
XAA   na   qb   at  vdd sg13_lv_pmos w=30u l=0.25u ng=3     ; small gate: the load pole stays above 2 Grad/s
XAB   nb   qa   at  vdd sg13_lv_pmos w=30u l=0.25u ng=3     ; twin of XAA
XNA   na   na   vss vss sg13_lv_nmos w=10u l=0.5u           ; I_a, 50 uA
XNB   nb   nb   vss vss sg13_lv_nmos w=10u l=0.5u           ; twin of XNA
XNA2  ka   na   vss vss sg13_lv_nmos w=40u l=0.5u ng=4      ; 4 x I_a out of the gate node
XNA2C pg   vdd_lo ka vss sg13_hv_nmos w=40u l=0.5u ng=4     ; keeps the lv mirror under 1.2 V
XNB2  kb   nb   vss vss sg13_lv_nmos w=40u l=0.5u ng=4      ; twin of XNA2
XNB2C pb   vdd_lo kb vss sg13_hv_nmos w=40u l=0.5u ng=4     ; twin of XNA2C
XPB1  pb   pb   vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4      ; 4 x I_b
XPB2  pg   pb   vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4      ; twin of XPB1: 4 x I_b into the gate node
XOFS  pg   icp  vss vss sg13_hv_nmos w=112u l=2u ng=28      ; 28 units: I_off 140 uA

* ---- common-mode sources -------------------------------------------------
* The diode is four sources wide and runs at I_off, so the gate node stays
* fast while the sources idle near 35 uA.

XPS   pg   pg   vdd vdd sg13_hv_pmos w=80u l=1u ng=8        ; diode, four sources
XSPP  spp  pg   vdd vdd sg13_hv_pmos w=20u l=1u ng=2        ; 35 uA idle, 140 uA at most
XSPN  spn  pg   vdd vdd sg13_hv_pmos w=20u l=1u ng=2        ; twin of XSPP
XSCP  vcp  vbc  spp vdd sg13_hv_pmos w=30u l=0.5u ng=3      ; cascode
XSCN  vcn  vbc  spn vdd sg13_hv_pmos w=30u l=0.5u ng=3      ; twin of XSCP
XSOF  pg   lsb  vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2      ; sources off during a preset

* cascode bias: one vsg of each source device below vdd
XBH1  vbh1 vbh1 vdd  vdd sg13_hv_pmos w=10u l=1u            ; source density at 20 uA
XBH2  vbc  vbc  vbh1 vdd sg13_hv_pmos w=20u l=0.5u ng=2     ; cascode density at 20 uA
XIBH  vbc  icp  vss  vss sg13_hv_nmos w=16u l=2u ng=4       ; 4 units
XCBC  vdd  vbc cap_cmim w=12.9u l=12.9u                     ; 0.25 pF

* dump level-shift bias
XBC1  vbc1 vbc1 vdd  vdd sg13_lv_pmos w=4.4u l=0.5u         ; density of XPLS at 20 uA
XIBC  vbc1 icp  vss  vss sg13_hv_nmos w=16u l=2u ng=4       ; 4 units

* ---- preset decode -------------------------------------------------------
* preset[1:0]: 01 V_min, 10 V_mid, 11 V_max, 00 released.

XIP0  preset0 p0b  vdd_lo vss cp_inv                   ; twin of XIH
XIP1  preset1 p1b  vdd_lo vss cp_inv                   ; twin of XIH
XNLO  preset0 p1b  slo_b vdd_lo vss cp_nand2                ; 01
XNMI  p0b preset1  smi_b vdd_lo vss cp_nand2                ; 10
XNHI  preset0 preset1 shi_b vdd_lo vss cp_nand2             ; 11
XISL  slo_b slo vdd_lo vss cp_inv                      ; twin of XIH
XISM  smi_b smi vdd_lo vss cp_inv                      ; twin of XIH
XISH  shi_b shi vdd_lo vss cp_inv                      ; twin of XIH
XNEN  preset0 preset1 en_b vdd_lo vss cp_nor2
XIEN  en_b en vdd_lo vss cp_inv                        ; twin of XIH

* level shift to 2.5 V: ls high and lsb low while a preset is on
XLEN  en   en_b ls lsb vdd vss cp_ls

* ---- preset buffers ------------------------------------------------------
* One unity-gain amplifier a side, fed back from its own pin. Each level has
* its own input pair, picked by switching its tail, so the filtered levels
* see only gates and no switched node. Released, the mirror is pulled to
* vdd and the pins see only off devices.
* The vpre_lo pairs drain through 2 kohm, so their drains sit near the 1.0 V
* pin as the other pairs' drains sit near theirs. Without it the DIBL of the
* pair and mirror left vc 4 to 5 mV short of the V_min and V_max levels.

XTBS  vtl  vbt  vdd vdd sg13_hv_pmos w=8u l=0.5u            ; 20 uA copy of XPT1
XTBD  vtl  vtl  vss vss sg13_lv_nmos w=4u l=0.5u            ; local tail line, off the pump reference
XCTL  vtl  vss cap_cmim w=25.8u l=25.8u                     ; 1 pF: takes the tails' switching charge

XBTP  btp  vtl  vss vss sg13_lv_nmos w=140u l=0.5u ng=14    ; 35 x XTBD: 700 uA, lv for headroom under vpre_lo
XBLP  sp1  slo  btp vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_min
XBMP  sp2  smi  btp vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_mid
XBHP  sp3  shi  btp vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_max
XRLP  dp   dpl  vss rppd w=2u l=15u                         ; 2 kohm: drain near the pin, see above
XIP1A dpl  vpre_lo sp1 vss sg13_hv_nmos w=80u l=1u ng=8     ; long: little DIBL offset
XIP1B vcp  vcp  sp1 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XIP2A dp   vcm  sp2 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XIP2B vcp  vcp  sp2 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XIP3A dp   vpre_hi sp3 vss sg13_hv_nmos w=80u l=1u ng=8     ; twin of XIP1A
XIP3B vcp  vcp  sp3 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XMPD  dp   dp   vdd vdd sg13_hv_pmos w=160u l=1u ng=16      ; mirror diode
XMPO  vcp  dp   vdd vdd sg13_hv_pmos w=160u l=1u ng=16      ; twin of XMPD
XMPU  dp   ls   vdd vdd sg13_hv_pmos w=4u l=0.5u            ; mirror off when released

XBTN  btn  vtl  vss vss sg13_lv_nmos w=140u l=0.5u ng=14    ; twin of XBTP
XBLN  sn1  slo  btn vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_min
XBMN  sn2  smi  btn vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_mid
XBHN  sn3  shi  btn vss sg13_lv_nmos w=80u l=0.13u ng=8     ; V_max
XIN1A dnb  vpre_hi sn1 vss sg13_hv_nmos w=80u l=1u ng=8     ; twin of XIP1A
XIN1B vcn  vcn  sn1 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XIN2A dnb  vcm  sn2 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XIN2B vcn  vcn  sn2 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XRLN  dnb  dnl  vss rppd w=2u l=15u                         ; twin of XRLP
XIN3A dnl  vpre_lo sn3 vss sg13_hv_nmos w=80u l=1u ng=8     ; twin of XIP1A
XIN3B vcn  vcn  sn3 vss sg13_hv_nmos w=80u l=1u ng=8        ; twin of XIP1A
XMND  dnb  dnb  vdd vdd sg13_hv_pmos w=160u l=1u ng=16      ; twin of XMPD
XMNO  vcn  dnb  vdd vdd sg13_hv_pmos w=160u l=1u ng=16      ; twin of XMPD
XMNU  dnb  ls   vdd vdd sg13_hv_pmos w=4u l=0.5u            ; twin of XMPU

* ---- wire loads ----------------------------------------------------------

XWDP  dump vss cparasitic c=20f                        ; dump node route
XWCP  vcp  vss cparasitic c=20f                        ; control node route
XWCN  vcn  vss cparasitic c=20f                        ; twin of XWCP
XWFM  fm   vss cparasitic c=5f                         ; average node route
XWPG  pg   vss cparasitic c=10f                        ; source gate line route
.ends cp
