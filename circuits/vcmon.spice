* ---------------------------------------------------------------------------
* vcmon.spice : vc window comparators, vc_hi and vc_lo
* ---------------------------------------------------------------------------
* Each comparator sums two degenerated pmos pairs on the same two nodes: one
* on vcp - vcn, one on vpre_hi - vpre_lo (0.4 V) with 4/3 of its resistance.
* The currents balance at vc = 0.4 V * 3/4 = 0.3 V. Both pairs carry the same
* currents at the trip point, so their vsg difference mostly cancels and the
* trip follows the resistor ratio and the presets, not the tail current.
*
* The pairs' drains meet a diode load with a cross-coupled pair 4 % wider.
* It flips when one side carries 1.04 times the other, which gives the
* hysteresis as a fixed share of the tails' I*R. Outside the hysteresis band
* the state is unique. The vc_lo comparator is the vc_hi one with vcp and
* vcn swapped.

.subckt vcmon vcp vcn vpre_hi vpre_lo vbn vc_hi vc_lo vdd vdd_lo vss

* ---- tail reference ---------------------------------------------------------

XQR  tr  vbn er  vss npn13G2 Nx=1 selft=0               ; unit tail of the line, at 1/20 of its current
XRR  er  vss vss rppd w=0.5u l=100u                     ; about 52 kohm: 5 uA
XMR  tr  tr  vdd vdd sg13_hv_pmos w=40u l=4u            ; diode of the tail line, low vsg for headroom

* ---- vc_hi: input pairs -----------------------------------------------------

XMHT1 hs1 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; split tail, 1:1 of the diode, 0.3 V across at 2.2 V
XMHT2 hs2 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMH1  hy  vcp     hs1 hs1 sg13_hv_pmos w=40u l=1u       ; own well, wide: low vsg at a 1.4 V gate
XMH2  hx  vcn     hs2 hs2 sg13_hv_pmos w=40u l=1u       ; twin of XMH1
XRH1  hs1 hm1 vss rppd w=0.5u l=97u                     ; 50 kohm unit
XRH2  hm1 hm2 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRH3  hm2 hs2 vss rppd w=0.5u l=97u                     ; three units: 150 kohm

XMHT3 hs3 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMHT4 hs4 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMH3  hx  vpre_hi hs3 hs3 sg13_hv_pmos w=40u l=1u       ; twin of XMH1: equal vsg at the trip
XMH4  hy  vpre_lo hs4 hs4 sg13_hv_pmos w=40u l=1u       ; twin of XMH1
XRH4  hs3 hm3 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRH5  hm3 hm4 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRH6  hm4 hm5 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRH7  hm5 hs4 vss rppd w=0.5u l=97u                     ; four units: trip at 3/4 of 0.4 V

* ---- vc_hi: decision --------------------------------------------------------

XMHX  hx  hx  vss vss sg13_lv_nmos w=2u l=2u            ; diode, 10 uA at balance
XMHY  hy  hy  vss vss sg13_lv_nmos w=2u l=2u            ; twin of XMHX
XMHCX hx  hy  vss vss sg13_lv_nmos w=2.08u l=2u         ; cross pair at 1.04: about 30 mV of hysteresis
XMHCY hy  hx  vss vss sg13_lv_nmos w=2.08u l=2u         ; twin of XMHCX
XMHXC hp  hx  vss vss sg13_lv_nmos w=1u l=2u            ; half copies into the 1.2 V domain
XMHP  hp  hp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; turns the x copy into a source
XMHPC hz  hp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMHYC hz  hy  vss vss sg13_lv_nmos w=1u l=2u            ; twin of XMHXC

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
XRL1  ls1 lm1 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRL2  lm1 lm2 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRL3  lm2 ls2 vss rppd w=0.5u l=97u                     ; twin of XRH1

XMLT3 ls3 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XMLT4 ls4 tr vdd vdd sg13_hv_pmos w=40u l=4u            ; twin of XMHT1
XML3  lx  vpre_hi ls3 ls3 sg13_hv_pmos w=40u l=1u       ; twin of XML1
XML4  ly  vpre_lo ls4 ls4 sg13_hv_pmos w=40u l=1u       ; twin of XML1
XRL4  ls3 lm3 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRL5  lm3 lm4 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRL6  lm4 lm5 vss rppd w=0.5u l=97u                     ; twin of XRH1
XRL7  lm5 ls4 vss rppd w=0.5u l=97u                     ; twin of XRH1

* ---- vc_lo: decision --------------------------------------------------------

XMLX  lx  lx  vss vss sg13_lv_nmos w=2u l=2u            ; twin of XMHX
XMLY  ly  ly  vss vss sg13_lv_nmos w=2u l=2u            ; twin of XMHX
XMLCX lx  ly  vss vss sg13_lv_nmos w=2.08u l=2u         ; twin of XMHCX
XMLCY ly  lx  vss vss sg13_lv_nmos w=2.08u l=2u         ; twin of XMHCX
XMLXC lp  lx  vss vss sg13_lv_nmos w=1u l=2u            ; twin of XMHXC
XMLP  lp  lp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMLPC lz  lp  vdd_lo vdd_lo sg13_lv_pmos w=2u l=2u      ; twin of XMHP
XMLYC lz  ly  vss vss sg13_lv_nmos w=1u l=2u            ; twin of XMHXC

* ---- vc_lo: output ----------------------------------------------------------

XMLIN lzb lz  vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMLIP lzb lz  vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMLON vc_lo lzb vss vss       sg13_lv_nmos w=0.5u l=0.13u
XMLOP vc_lo lzb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u

.ends vcmon
