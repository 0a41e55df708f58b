* ============================================================================
* cp.spice : current-steering charge pump with trim and presets
* ============================================================================
*
* Mirror units are NMOS 2u/0.5u at 5 uA and PMOS 4u/0.5u at 4.44 uA (code 8),
* so a current ratio is a unit count. I_CP = 40 uA x (8 + code): the DAC
* sets I_dac = 5 uA x (8 + code) and the pump legs are 8 x I_dac.

* ---- 1.2 V gates (sg13_lv) ------------------------------------------------

.subckt cp_inv in out vdd_lo vss
XMP out in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u   ; 2x n width: even edges
XMN out in vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_inv

.subckt cp_nor2 a b out vdd_lo vss
XMPA mid a   vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u  ; series pair: twice the inverter
XMPB out b   mid    vdd_lo sg13_lv_pmos w=4u l=0.13u
XMNA out a   vss    vss    sg13_lv_nmos w=1u l=0.13u
XMNB out b   vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_nor2

.subckt cp_nor3 a b c out vdd_lo vss
XMPA m1  a   vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u  ; static path: small
XMPB m2  b   m1     vdd_lo sg13_lv_pmos w=3u l=0.13u
XMPC out c   m2     vdd_lo sg13_lv_pmos w=3u l=0.13u
XMNA out a   vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMNB out b   vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMNC out c   vss    vss    sg13_lv_nmos w=0.5u l=0.13u
.ends cp_nor3

.subckt cp_nand2 a b out vdd_lo vss
XMPA out a   vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMPB out b   vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMNA out a   mid    vss    sg13_lv_nmos w=1u l=0.13u
XMNB mid b   vss    vss    sg13_lv_nmos w=1u l=0.13u
.ends cp_nand2

* ---- pulse stretcher: out = in or in delayed ------------------------------
* The 2.5 V drivers swallow pulses much under 0.4 ns (tt), so every pump
* pulse is widened by a fixed delay. The widening is equal in up and dn.

.subckt cp_stretch inn out vdd_lo vss
XMP m inn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u    ; fast set at the leading edge
XMN m inn vss    vss    sg13_lv_nmos w=0.3u l=1.5u   ; slow release: adds about 0.3 ns
XI1 m  mn vdd_lo vss cp_inv
XI2 mn out vdd_lo vss cp_inv
.ends cp_stretch

* ---- level shifter, 1.2 V to 2.5 V ----------------------------------------
* outa = not in, outb = in

.subckt cp_ls in outa outb vdd vdd_lo vss
XINV in inn vdd_lo vss cp_inv
XMNA outa in   vss vss sg13_hv_nmos w=16u l=0.45u ng=2  ; 1.2 V gate must win over the latch
XMNB outb inn  vss vss sg13_hv_nmos w=16u l=0.45u ng=2
XMPA outa outb vdd vdd sg13_hv_pmos w=2.5u l=0.45u  ; weak latch: pull-downs win
XMPB outb outa vdd vdd sg13_hv_pmos w=2.5u l=0.45u
.ends cp_ls

* shifter core: a = in, b = not in, both at 2.5 V
* A mirror shifter: it draws current only while in is high, and no latch
* fights its edges. The transmission gate stands in for the extra inverter
* of the other path.
.subckt cp_lsdrv in a b vdd vdd_lo vss
XINV in inn vdd_lo vss cp_inv
XMN1 g  in  vss vss sg13_hv_nmos w=10u l=0.45u     ; 0.4 mA while in is high
XMPD g  g   vdd vdd sg13_hv_pmos w=5u l=0.45u
XMPM s  g   vdd vdd sg13_hv_pmos w=10u l=0.45u     ; x2 copy charges s
XMN2 s  inn vss vss sg13_hv_nmos w=6u l=0.45u
XMP0 x0 s  vdd vdd sg13_hv_pmos w=12u l=0.45u     ; fan-out about 3 a stage
XMN0 x0 s  vss vss sg13_hv_nmos w=5u l=0.45u
XMP2 a  x0 vdd vdd sg13_hv_pmos w=15u l=0.45u
XMN2B a x0 vss vss sg13_hv_nmos w=6u l=0.45u
XTN  x0 vdd b vss sg13_hv_nmos w=6u l=0.45u       ; matches one inverter delay
XTP  x0 vss b vdd sg13_hv_pmos w=15u l=0.45u
.ends cp_lsdrv

* ---- switch drivers -------------------------------------------------------
* The PMOS pair must cross low and the NMOS pair high, so both switches of a
* pair conduct through the swap and the common node does not move. Each
* driver is fast toward its switch's on level and slow away from it.
* cp_drvn buffers where cp_drvp inverts, so in both the fast edges follow
* the rising core edges and both pulse widths come from the same edges.

.subckt cp_drvp a b on off vdd vss
XPA off a vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2  ; slow rise: low crossing
XNA off a vss vss sg13_hv_nmos w=12u l=0.45u ng=2  ; 120 fF of switch gates
XPB on  b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
XNB on  b vss vss sg13_hv_nmos w=12u l=0.45u ng=2
.ends cp_drvp

.subckt cp_drvn a b on off vdd vss
XPA ai a vdd vdd sg13_hv_pmos w=10u l=0.45u        ; first stage: a third of the final
XNA ai a vss vss sg13_hv_nmos w=4u l=0.45u
XPB bi b vdd vdd sg13_hv_pmos w=10u l=0.45u
XNB bi b vss vss sg13_hv_nmos w=4u l=0.45u
XPC on  ai vdd vdd sg13_hv_pmos w=30u l=0.45u ng=3 ; 120 fF of switch gates
XNC on  ai vss vss sg13_hv_nmos w=4u l=0.45u       ; slow fall: high crossing
XPD off bi vdd vdd sg13_hv_pmos w=30u l=0.45u ng=3
XND off bi vss vss sg13_hv_nmos w=4u l=0.45u
.ends cp_drvn

* ---- transmission gate, 2.5 V control -------------------------------------

.subckt cp_tg a b on off vss vdd
XMN a on  b vss sg13_hv_nmos w=4u l=0.45u    ; passes 0.8 V end
XMP a off b vdd sg13_hv_pmos w=8u l=0.45u    ; passes 1.6 V end
.ends cp_tg

* ============================================================================
.subckt cp up dn trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold vctrl
+ vpre_min vmid vpre_max icp vdd vdd_lo vss

* ---- mode decode (1.2 V) --------------------------------------------------

XIP0  preset0 p0n vdd_lo vss cp_inv
XIP1  preset1 p1n vdd_lo vss cp_inv
XNIDL preset0 preset1 idle vdd_lo vss cp_nor2
XIACT idle act vdd_lo vss cp_inv
XNQ   hold cal appr quiet vdd_lo vss cp_nor3
XDK   quiet idle kill vdd_lo vss cp_nand2
XICN  cal caln vdd_lo vss cp_inv
XIAN  appr apprn vdd_lo vss cp_inv
XNCAL caln hold act cal_en vdd_lo vss cp_nor3
XNAPP apprn hold act appr_en vdd_lo vss cp_nor3
XNMIN p0n preset1 sel_min vdd_lo vss cp_nor2
XNMID preset0 p1n sel_mid vdd_lo vss cp_nor2
XNMAX p0n p1n sel_max vdd_lo vss cp_nor2

* up and dn paths: identical gates, shifters and loads
XIUP  up upn vdd_lo vss cp_inv
XSUP  upn up_st vdd_lo vss cp_stretch
XIUS  up_st up_stn vdd_lo vss cp_inv
XNUP  up_stn kill up_en vdd_lo vss cp_nor2
XIDN  dn dnn vdd_lo vss cp_inv
XSDN  dnn dn_st vdd_lo vss cp_stretch
XIDS  dn_st dn_stn vdd_lo vss cp_inv
XNDN  dn_stn kill dn_en vdd_lo vss cp_nor2
XLUP  up_en up_a up_b vdd vdd_lo vss cp_lsdrv
XLDN  dn_en dn_a dn_b vdd vdd_lo vss cp_lsdrv
XDUP  up_a up_b up_on up_off vdd vss cp_drvp
XDDN  dn_a dn_b dn_on dn_off vdd vss cp_drvn

* static shifters
XLCAL cal_en  cal_n  cal_p  vdd vdd_lo vss cp_ls
XLAPP appr_en appr_n appr_p vdd vdd_lo vss cp_ls
XLACT act     act_n  act_p  vdd vdd_lo vss cp_ls
XLMIN sel_min min_n  min_p  vdd vdd_lo vss cp_ls
XLMID sel_mid mid_n  mid_p  vdd vdd_lo vss cp_ls
XLMAX sel_max max_n  max_p  vdd vdd_lo vss cp_ls

* ---- fixed bias from icp (50 uA) ------------------------------------------
* Self-biased cascodes: the rppd drop sets the main devices' Vds near 0.3 V.

XRN   icp nb0 vss rppd w=1u l=26u                   ; 7 k x 50 uA: cascode gate 0.35 V up
XNC0  nb0 icp s0c vss sg13_hv_nmos w=20u l=0.5u ng=2 ; 10 units
XNM0  s0c nb0 s0s vss sg13_hv_nmos w=20u l=0.5u ng=2 ; 10 units at 5 uA
XNS0  s0s vdd_lo vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ; on: matches the DAC switches

XNS1  s1s vdd_lo vss vss sg13_hv_nmos w=20u l=0.5u ng=2
XNM1  s1c nb0 s1s vss sg13_hv_nmos w=20u l=0.5u ng=2 ; 50 uA into the PMOS stack
XNC1  vbpc icp s1c vss sg13_hv_nmos w=20u l=0.5u ng=2
XRP   pb0 vbpc vss rppd w=1u l=26u                  ; 7 k: PMOS main Vsd near 0.3 V
XPC0  pb0 vbpc p0c vdd sg13_hv_pmos w=44u l=0.5u ng=4 ; 11 units
XPM0  p0c pb0 vdd vdd sg13_hv_pmos w=44u l=0.5u ng=4  ; 11 units at 4.5 uA

* ---- trim DAC: 5 uA x (8 + code) ------------------------------------------

XNSB  sbs vdd_lo vss vss sg13_hv_nmos w=16u l=0.5u ng=2 ; base: 8 units
XNMB  sbc nb0 sbs vss sg13_hv_nmos w=16u l=0.5u ng=2
XNCB  vbp icp sbc vss sg13_hv_nmos w=16u l=0.5u ng=2
XNST0 st0s trim0 vss vss sg13_hv_nmos w=2u l=0.5u   ; 1 unit
XNMT0 st0c nb0 st0s vss sg13_hv_nmos w=2u l=0.5u
XNCT0 vbp icp st0c vss sg13_hv_nmos w=2u l=0.5u
XNST1 st1s trim1 vss vss sg13_hv_nmos w=4u l=0.5u   ; 2 units
XNMT1 st1c nb0 st1s vss sg13_hv_nmos w=4u l=0.5u
XNCT1 vbp icp st1c vss sg13_hv_nmos w=4u l=0.5u
XNST2 st2s trim2 vss vss sg13_hv_nmos w=8u l=0.5u   ; 4 units
XNMT2 st2c nb0 st2s vss sg13_hv_nmos w=8u l=0.5u
XNCT2 vbp icp st2c vss sg13_hv_nmos w=8u l=0.5u
XNST3 st3s trim3 vss vss sg13_hv_nmos w=16u l=0.5u ng=2 ; 8 units
XNMT3 st3c nb0 st3s vss sg13_hv_nmos w=16u l=0.5u ng=2
XNCT3 vbp icp st3c vss sg13_hv_nmos w=16u l=0.5u ng=2

* ---- pump references ------------------------------------------------------

XPMR  prc vbp vdd vdd sg13_hv_pmos w=72u l=0.5u ng=8  ; 18 units take I_dac
XPCR  vbp vbpc prc vdd sg13_hv_pmos w=72u l=0.5u ng=8
XPMK  pkc vbp vdd vdd sg13_hv_pmos w=72u l=0.5u ng=8  ; copy of I_dac for the NMOS side
XPCK  vbn vbpc pkc vdd sg13_hv_pmos w=72u l=0.5u ng=8
XNCR  vbn icp nrc vss sg13_hv_nmos w=32u l=0.5u ng=4  ; 16 units at 5 uA
XNMR  nrc vbn vss vss sg13_hv_nmos w=32u l=0.5u ng=4

XCBP  vdd vbp  cap_cmim w=18.3u l=18.3u            ; 0.5 pF bias decoupling
XCBPC vdd vbpc cap_cmim w=18.3u l=18.3u
XCBN  vbn vss  cap_cmim w=18.3u l=18.3u
XCBNC icp vss  cap_cmim w=18.3u l=18.3u

* ---- pump legs: 8 x I_dac -------------------------------------------------

XPMU  puc vbp vdd vdd sg13_hv_pmos w=576u l=0.5u ng=64   ; 144 units
XPCU  pcom vbpc puc vdd sg13_hv_pmos w=576u l=0.5u ng=64
XPSV  vctrl up_off pcom pcom sg13_hv_pmos w=36u l=0.45u ng=4 ; 36u: headroom at 1.6 V, 920 uA
XPSD  dump  up_on  pcom pcom sg13_hv_pmos w=36u l=0.45u ng=4
XNDV  dump  up_on  dump vss  sg13_hv_nmos w=14u l=0.45u ng=2 ; gate load equal to dn
XNDD  dump  up_off dump vss  sg13_hv_nmos w=14u l=0.45u ng=2

XNMD  ndc vbn vss vss sg13_hv_nmos w=256u l=0.5u ng=32     ; 128 units
XNCD  ncom icp ndc vss sg13_hv_nmos w=256u l=0.5u ng=32
XNSV  vctrl dn_on  ncom vss sg13_hv_nmos w=14u l=0.45u ng=2 ; 14u: headroom at 0.8 V
XNSD  dump  dn_off ncom vss sg13_hv_nmos w=14u l=0.45u ng=2
XPDV  dump  dn_on  dump dump sg13_hv_pmos w=36u l=0.45u ng=4 ; gate load equal to up
XPDD  dump  dn_off dump dump sg13_hv_pmos w=36u l=0.45u ng=4

* ---- calibration and approach legs ----------------------------------------

XPMC  pcc vbp vdd vdd sg13_hv_pmos w=4u l=0.5u      ; 1 unit: I_CP / 144
XPCC  pcd vbpc pcc vdd sg13_hv_pmos w=4u l=0.5u
XPSC  vctrl cal_n pcd vdd sg13_hv_pmos w=2u l=0.45u
XPMA  pac vbp vdd vdd sg13_hv_pmos w=32u l=0.5u ng=4 ; 8 units: 8 x I_cal
XPCA  pad vbpc pac vdd sg13_hv_pmos w=32u l=0.5u ng=4
XPSA  vctrl appr_n pad vdd sg13_hv_pmos w=8u l=0.45u

* ---- dump buffer and preset driver ----------------------------------------
* Complementary input pairs cover 0.8 to 1.6 V at every corner. One stage,
* so the dump and preset loads are its compensation.

XTV   vctrl    bin act_n act_p vss vdd cp_tg
XTMIN vpre_min bin min_p min_n vss vdd cp_tg
XTMID vmid     bin mid_p mid_n vss vdd cp_tg
XTMAX vpre_max bin max_p max_n vss vdd cp_tg

XNTS  tns vdd_lo vss vss sg13_hv_nmos w=4u l=0.5u   ; n tail: 2 units, 10 uA
XNTM  tn  nb0 tns vss sg13_hv_nmos w=4u l=0.5u
XNBS  tbs act vss vss sg13_hv_nmos w=144u l=0.5u ng=16 ; preset boost 360 uA: 1.5 mA slew
XNBM  tn  nb0 tbs vss sg13_hv_nmos w=144u l=0.5u ng=16
XPTS  tps vss vdd vdd sg13_hv_pmos w=8u l=0.5u      ; p tail: 2 units, 9 uA
XPTM  tp  pb0 tps vdd sg13_hv_pmos w=8u l=0.5u
XPBS  tpb act_n vdd vdd sg13_hv_pmos w=320u l=0.5u ng=32 ; preset boost 360 uA
XPBM  tp  pb0 tpb vdd sg13_hv_pmos w=320u l=0.5u ng=32

XN1   pd1 bin  tn vss sg13_hv_nmos w=20u l=0.5u ng=2 ; weak inversion: headroom at 0.8 V
XN2   pd2 dump tn vss sg13_hv_nmos w=20u l=0.5u ng=2
XP1   nd1 bin  tp tp  sg13_hv_pmos w=40u l=0.5u ng=4 ; carries the low end
XP2   nd2 dump tp tp  sg13_hv_pmos w=40u l=0.5u ng=4

XPD1  pd1 pd1 vdd vdd sg13_hv_pmos w=32u l=1u ng=4  ; 4 units, l=1u: offset under 7 mV
XPD2  pd2 pd2 vdd vdd sg13_hv_pmos w=32u l=1u ng=4
XND1  nd1 nd1 vss vss sg13_hv_nmos w=16u l=1u ng=2  ; 4 units
XND2  nd2 nd2 vss vss sg13_hv_nmos w=16u l=1u ng=2
XNX   pd1 nd2 vss vss sg13_hv_nmos w=16u l=1u ng=2      ; p pair into the n-side sum
XPX   nd1 pd2 vdd vdd sg13_hv_pmos w=32u l=1u ng=4      ; n pair into the p-side sum
XPO   dump pd1 vdd vdd sg13_hv_pmos w=128u l=1u ng=16 ; x4: preset ringing 12 mV, 55 mV at x8 (tt)
XNO   dump nd1 vss vss sg13_hv_nmos w=64u l=1u ng=8

XCD1  dump vss cap_cmim w=25.8u l=25.8u             ; 2 x 1 pF dump reservoir
XCD2  dump vss cap_cmim w=25.8u l=25.8u

XTP   dump vctrl act_p act_n vss vdd cp_tgbig

* ---- wire loads -----------------------------------------------------------

XWPC  pcom   vss cparasitic c=20f
XWNC  ncom   vss cparasitic c=20f
XWDP  dump   vss cparasitic c=20f
XWUN  up_on  vss cparasitic c=10f
XWUF  up_off vss cparasitic c=10f
XWDN  dn_on  vss cparasitic c=10f
XWDF  dn_off vss cparasitic c=10f
XWVC  vctrl  vss cparasitic c=10f
.ends cp

* preset switch: wide, low resistance into 5 pF
.subckt cp_tgbig a b on off vss vdd
XMN a on  b vss sg13_hv_nmos w=60u l=0.45u ng=6
XMP a off b vdd sg13_hv_pmos w=120u l=0.45u ng=12
.ends cp_tgbig
