* ---------------------------------------------------------------------------
* refdet.spice : reference detector, retriggerable RC one-shot
* ---------------------------------------------------------------------------
* Every rising clk edge kicks the discharge gate through a small capacitor,
* and the rppd charges the timing capacitor again from vdd_lo. Without edges
* for about one RC the node crosses the Schmitt trigger's upper point and
* ref_ok falls; the next edge sets it again within a few ns. The time base
* runs from vdd_lo alone, so vbn and vdd are not used inside.
*
* The discharge gate is AC-coupled and held at vss by a resistor, so a
* static clk at any level, mid-rail included, leaves the discharge off and
* the timing node at vdd_lo. The DC state is then unique: ref_ok low.

.subckt refdet clk ref_ok vbn vdd vdd_lo vss

* input buffer
XMib ckb clk vss vss       sg13_lv_nmos w=0.5u l=0.13u    ; minimum load on the converter
XMip ckb clk vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; minimum load on the converter
XMab cka ckb vss vss       sg13_lv_nmos w=2u   l=0.13u    ; drives the 150 fF coupling capacitor
XMap cka ckb vdd_lo vdd_lo sg13_lv_pmos w=4u   l=0.13u ; drives the coupling capacitor

* edge kick
XCk  cka kick cap_cmim w=10u l=10u                        ; 150 fF against about 25 fF of gate: 1 V kick
XRk  kick vss vss rhigh w=0.5u l=8u                       ; about 20 kohm: the kick decays in 3 ns
XMcl vss vss kick vss sg13_lv_nmos w=0.5u l=0.13u         ; clamps the falling edge's kick near -0.4 V

* time base
XRt   vdd_lo vt vss rppd w=0.5u l=26u b=4                 ; 68 kohm: RC 137 ns, time-out near 140 ns
XCt   vt vss cap_cmim w=36.5u l=36.5u                     ; 2 pF
XMdis vt kick vss vss sg13_lv_nmos w=12u l=0.13u ng=4    ; empties most of 2 pF in one kick

* Schmitt trigger, inverting
XMs1 sx vt vss vss       sg13_lv_nmos w=0.5u l=0.13u   ; small: the trip point is set against XMs3
XMs2 so vt sx vss        sg13_lv_nmos w=0.5u l=0.13u   ; twin of XMs1
XMs3 sx so vdd_lo vss    sg13_lv_nmos w=0.3u l=0.13u      ; feedback: raises the upper trip point
XMs4 sy vt vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u   ; 2:1 of XMs1, set against XMs6
XMs5 so vt sy vdd_lo     sg13_lv_pmos w=1u   l=0.13u   ; twin of XMs4
XMs6 sy so vss vdd_lo    sg13_lv_pmos w=0.3u l=0.13u      ; feedback: lowers the lower trip point

* output buffer
XMo1n sob so vss vss          sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
XMo1p sob so vdd_lo vdd_lo    sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMo1n
XMo2n ref_ok sob vss vss      sg13_lv_nmos w=1u   l=0.13u ; drives the logic's input and wire
XMo2p ref_ok sob vdd_lo vdd_lo sg13_lv_pmos w=2u  l=0.13u ; drives the logic input and wire

.ends refdet
