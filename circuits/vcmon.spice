* ---------------------------------------------------------------------------
* vcmon.spice : vc window comparators, vc_hi and vc_lo
* ---------------------------------------------------------------------------
* Each comparator sums two degenerated pmos pairs on its nodes x and y: one
* on vcp - vcn with 150 kohm between the sources, one on vpre_hi - vpre_lo
* (0.4 V) with 225 kohm. The currents balance near 2/3 of 0.4 V. Both pairs
* carry the same currents there, so their vsg difference mostly cancels and
* the balance follows the resistor ratio and the presets, not the tail
* current. The pairs see the common mode of vcp and vcn only through their
* split tails, equally on x and y.
*
* A small copy of a tail is steered into whichever of x and y is ahead. It
* moves the balance by half the hysteresis either way, so the set point sits
* about 15 mV above the balance and the hysteresis scales with the tails'
* I*R. Outside the hysteresis band the DC state is unique; inside it, about
* 30 mV wide, either state holds. The vc_lo comparator is the vc_hi one with
* vcp and vcn swapped.

.subckt vcmon vcp vcn vc_hi vc_lo vpre_lo vpre_hi vbn vdd vdd_lo vss

* ---- tail reference ---------------------------------------------------------

XQR  tr  vbn er  vss npn13G2 Nx=1 selft=0               ; unit tail of the line, at 1/20 of its current
XRR  er  vss vss rppd w=0.5u l=100u                     ; about 52 kohm: 5.4 uA at tt
XMR  tr  tr  vdd vdd sg13_hv_pmos w=40u l=4u            ; diode of the tail line, low vsg for headroom

* ---- vc_hi: input pairs -----------------------------------------------------

XMHT1 hs1 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; split tail, 1:1 of the diode, 0.4 V or more across
XMHT2 hs2 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMH1  hy  vcp     hs1 hs1 sg13_hv_pmos w=40u l=1u       ; own well, wide: low vsg at a 1.4 V gate
XMH2  hx  vcn     hs2 hs2 sg13_hv_pmos w=40u l=1u       ; twin of XMH1
XRH1  hs1  hm11 vss rppd w=0.5u l=48u                   ; 25 kohm unit
XRH2  hm11 hm12 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH3  hm12 hm13 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH4  hm13 hm14 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH5  hm14 hm15 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH6  hm15 hs2  vss rppd w=0.5u l=48u                   ; six units: 150 kohm

XMHT3 hs3 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMHT4 hs4 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMH3  hx  vpre_hi hs3 hs3 sg13_hv_pmos w=40u l=1u       ; twin of XMH1: equal vsg at the trip
XMH4  hy  vpre_lo hs4 hs4 sg13_hv_pmos w=40u l=1u       ; twin of XMH1
XRH7  hs3  hm31 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH8  hm31 hm32 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH9  hm32 hm33 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH10 hm33 hm34 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH11 hm34 hm35 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH12 hm35 hm36 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH13 hm36 hm37 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH14 hm37 hm38 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRH15 hm38 hs4  vss rppd w=0.5u l=48u                   ; nine units: balance near 2/3 of 0.4 V

* ---- vc_hi: decision --------------------------------------------------------

XMHX  hx  hx  vss vss sg13_lv_nmos w=4u l=8u            ; diode, 10 uA at balance
XMHY  hy  hy  vss vss sg13_lv_nmos w=4u l=8u            ; twin of XMHX
XMHCX hx  hy  vss vss sg13_lv_nmos w=3.6u l=8u          ; cross pair at 0.9: ten times the gain, no latch
XMHCY hy  hx  vss vss sg13_lv_nmos w=3.6u l=8u          ; twin of XMHCX
XMHXC hp  hx  vss vss sg13_lv_nmos w=2u l=8u            ; half copies into the 1.2 V domain
XMHP  hp  hp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; turns the x copy into a source
XMHPC hz  hp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMHYC hz  hy  vss vss sg13_lv_nmos w=2u l=8u            ; twin of XMHXC
* With vdd_lo up one steering switch is on, so hh stays near x or y, well
* inside the thin-oxide switches' rating.
XMHH  hh  tr    vdd vdd sg13_hv_pmos w=1.2u l=4u        ; 1/34 of a tail: 30 mV of hysteresis
XMHSX hx  vc_hi hh  vss sg13_lv_nmos w=1u l=0.13u       ; steers it to the side that is ahead
XMHSY hy  hzb   hh  vss sg13_lv_nmos w=1u l=0.13u       ; twin of XMHSX

* ---- vc_hi: output ----------------------------------------------------------

XMHIN hzb hz  vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMHIP hzb hz  vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMHON vc_hi hzb vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMHOP vc_hi hzb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u

* ---- vc_lo: input pairs -----------------------------------------------------

XMLT1 ls1 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMLT2 ls2 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XML1  ly  vcn     ls1 ls1 sg13_hv_pmos w=40u l=1u       ; vcp and vcn swapped
XML2  lx  vcp     ls2 ls2 sg13_hv_pmos w=40u l=1u       ; twin of XML1
XRL1  ls1  lm11 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL2  lm11 lm12 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL3  lm12 lm13 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL4  lm13 lm14 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL5  lm14 lm15 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL6  lm15 ls2  vss rppd w=0.5u l=48u                   ; twin of XRH1

XMLT3 ls3 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMLT4 ls4 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XML3  lx  vpre_hi ls3 ls3 sg13_hv_pmos w=40u l=1u       ; twin of XML1
XML4  ly  vpre_lo ls4 ls4 sg13_hv_pmos w=40u l=1u       ; twin of XML1
XRL7  ls3  lm31 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL8  lm31 lm32 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL9  lm32 lm33 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL10 lm33 lm34 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL11 lm34 lm35 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL12 lm35 lm36 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL13 lm36 lm37 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL14 lm37 lm38 vss rppd w=0.5u l=48u                   ; twin of XRH1
XRL15 lm38 ls4  vss rppd w=0.5u l=48u                   ; twin of XRH1

* ---- vc_lo: decision --------------------------------------------------------

XMLX  lx  lx  vss vss sg13_lv_nmos w=4u l=8u            ; twin of XMHX
XMLY  ly  ly  vss vss sg13_lv_nmos w=4u l=8u            ; twin of XMHX
XMLCX lx  ly  vss vss sg13_lv_nmos w=3.6u l=8u          ; twin of XMHCX
XMLCY ly  lx  vss vss sg13_lv_nmos w=3.6u l=8u          ; twin of XMHCX
XMLXC lp  lx  vss vss sg13_lv_nmos w=2u l=8u            ; twin of XMHXC
XMLP  lp  lp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMLPC lz  lp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMLYC lz  ly  vss vss sg13_lv_nmos w=2u l=8u            ; twin of XMHXC
XMLH  lh  tr    vdd vdd sg13_hv_pmos w=1.2u l=4u        ; twin of XMHH
XMLSX lx  vc_lo lh  vss sg13_lv_nmos w=1u l=0.13u       ; twin of XMHSX
XMLSY ly  lzb   lh  vss sg13_lv_nmos w=1u l=0.13u       ; twin of XMHSX

* ---- vc_lo: output ----------------------------------------------------------

XMLIN lzb lz  vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMLIP lzb lz  vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMLON vc_lo lzb vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMLOP vc_lo lzb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u

.ends vcmon
