* ---------------------------------------------------------------------------
* refdet.spice : reference detector, retriggerable RC one-shot
* ---------------------------------------------------------------------------
* Every rising clk edge empties the timing capacitor, and the rppd charges
* it again from vdd_lo. Without edges for about one RC the node crosses the
* Schmitt trigger's upper point and ref_ok falls; the next edge sets it again
* within a few ns. The time base runs from vdd_lo alone, so vbn and vdd are
* not used inside.

.subckt refdet clk ref_ok vbn vdd vdd_lo vss

* input buffer
XMib ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u        ; minimum load on the converter
XMip ckb clk vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMab cka ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMap cka ckb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u

* delayed inverse of clk
XMd1n dl1 cka vss vss sg13_lv_nmos w=0.3u l=1u          ; long channel: about 0.3 ns a stage
XMd1p dl1 cka vdd_lo vdd_lo sg13_lv_pmos w=0.6u l=1u
XMd2n dl2 dl1 vss vss sg13_lv_nmos w=0.3u l=1u
XMd2p dl2 dl1 vdd_lo vdd_lo sg13_lv_pmos w=0.6u l=1u
XMd3n dl3 dl2 vss vss sg13_lv_nmos w=0.3u l=1u
XMd3p dl3 dl2 vdd_lo vdd_lo sg13_lv_pmos w=0.6u l=1u

* edge pulse: cka and not delayed cka
XMn1 pb cka nx vss sg13_lv_nmos w=1u l=0.13u            ; NAND, stacked nmos twice as wide
XMn2 nx dl3 vss vss sg13_lv_nmos w=1u l=0.13u
XMp1 pb cka vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMp2 pb dl3 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMpn pulse pb vss vss sg13_lv_nmos w=1u l=0.13u         ; drives the 3 um discharge gate
XMpp pulse pb vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u

* time base
XRt vdd_lo vt vss rppd w=0.5u l=26u b=4                 ; 68 kohm: RC 137 ns, time-out near 140 ns
XCt vt vss cap_cmim w=36.5u l=36.5u                     ; 2 pF
XMdis vt pulse vss vss sg13_lv_nmos w=3u l=0.13u        ; empties 2 pF well inside the pulse

* Schmitt trigger, inverting
XMs1 sx vt vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2 so vt sx vss sg13_lv_nmos w=0.5u l=0.13u
XMs3 sx so vdd_lo vss sg13_lv_nmos w=0.3u l=0.13u       ; feedback: raises the upper trip point
XMs4 sy vt vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMs5 so vt sy vdd_lo sg13_lv_pmos w=1u l=0.13u
XMs6 sy so vss vdd_lo sg13_lv_pmos w=0.3u l=0.13u       ; feedback: lowers the lower trip point

* output buffer
XMo1n sob so vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo1p sob so vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMo2n ref_ok sob vss vss sg13_lv_nmos w=1u l=0.13u      ; drives the logic's input and wire
XMo2p ref_ok sob vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u

.ends refdet
