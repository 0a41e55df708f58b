* ---------------------------------------------------------------------------
* refgap.spice : fast missing-edge detector on the reference
* ---------------------------------------------------------------------------
* Two RC timing nodes share the work. ta is held empty while rxp is above
* rxn and tb while it is below; the other one charges. A running reference
* empties each node every half period, so neither comes near the trip
* point, and a stop at either level lets one node charge from the last edge
* until its npn pulls trip low and ref_gap rises. A static input at any
* level leaves one node full, so the DC state is unique with ref_gap high.
*
* The trip point is the npn's Vbe, which falls at the hot slow corner, where
* the rppd and MIM values are highest, and rises at the cold fast corner.
* The time base therefore spreads less over the corners than the RC alone.

.subckt refgap rxp rxn ref_gap vbn vdd vdd_lo vss

* ---- input followers and level shift --------------------------------------
* XR2 is 5 um longer than XR1. The 55 mV this builds in makes a 0 V input
* read as rxp high, the side the receiver's own offset takes.
XQ1  vdd  rxp  e1   vss  npn13G2 Nx=1 selft=0
XQ2  vdd  rxn  e2   vss  npn13G2 Nx=1 selft=0
XR1  e1   d1   vss       rppd w=0.5u l=67u          ; 35 kohm: 0.77 V at 22 uA
XR2  e2   d2   vss       rppd w=0.5u l=72u
XC1  e1   d1             cap_cmim w=6u l=6u          ; 54 fF: the edge passes whole
XC2  e2   d2             cap_cmim w=6u l=6u
XQ3  d1   vbn  t1   vss  npn13G2 Nx=1 selft=0
XR3  t1   vss  vss       rppd w=0.5u l=22u          ; 22 uA sink
XQ4  d2   vbn  t2   vss  npn13G2 Nx=1 selft=0
XR4  t2   vss  vss       rppd w=0.5u l=22u

* ---- comparator -----------------------------------------------------------
XMN1 z    d1   s    vss     sg13_lv_nmos w=1u   l=0.13u
XMN2 g    d2   s    vss     sg13_lv_nmos w=1u   l=0.13u
XRT  s    vss  vss          rppd w=0.5u l=19u
XMP1 g    g    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMP2 z    g    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u

* ---- level drivers --------------------------------------------------------
* z falls only to the tail node, so XMN3 is the stronger side.
XMN3 high z    vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMP3 high z    vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u
XMN4 low  high vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMP4 low  high vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u

* ---- timing nodes ---------------------------------------------------------
* The charge pmos turns off while its node is held empty, so the rppd draws
* current only while the node charges.
XMca pa   high vdd_lo vdd_lo sg13_lv_pmos w=2u   l=0.13u
XRa  pa   ta   vss           rppd w=0.5u l=122u     ; 64 kohm
XCa  ta   vss                cap_cmim w=3.6u l=3.6u ; 19 fF
XMda ta   high vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMcb pb   low  vdd_lo vdd_lo sg13_lv_pmos w=2u   l=0.13u
XRb  pb   tb   vss           rppd w=0.5u l=122u
XCb  tb   vss                cap_cmim w=3.6u l=3.6u
XMdb tb   low  vss    vss    sg13_lv_nmos w=1u   l=0.13u

* ---- trip -----------------------------------------------------------------
XQta trip ta   vss    vss    npn13G2 Nx=1 selft=0
XQtb trip tb   vss    vss    npn13G2 Nx=1 selft=0
XRp  vdd_lo trip vss         rppd w=0.5u l=58u      ; 30 kohm: about 20 uA at the inverter's trip point

* ---- output ---------------------------------------------------------------
XMo1n tripb   trip  vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMo1p tripb   trip  vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMo2n gapb    tripb vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMo2p gapb    tripb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u
XMo3n ref_gap gapb  vss    vss    sg13_lv_nmos w=1u   l=0.13u
XMo3p ref_gap gapb  vdd_lo vdd_lo sg13_lv_pmos w=2u   l=0.13u

.ends refgap
