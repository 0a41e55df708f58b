* ----------------------------------------------------------------------------
* comb.spice  rising-edge combiner: four symmetric ANDs, OR tree
* ----------------------------------------------------------------------------

* ============================================================================
* Symmetric two-level AND
* ============================================================================
* Two stacked gates with swapped inputs share one pair of loads. In each
* stacked gate the upper pair takes its input straight from the tap and the
* lower pair takes the other input through an emitter follower, so input a
* and input b each drive one upper base and one follower. Turn-on and turn-off
* then each move one upper and one lower switch, which cancels the skew of a
* plain stacked gate to first order.
*
* The lower pair's off leg goes through a cascode at the upper pair's level.
* Without it turn-on waits for a cold upper pair and turn-off does not, which
* gave 2.3 ps of AND skew at tt.

.subckt comb_and ap an bp bn outp outn vbn vdd vss

* loads
XRLp vdd outp vss rppd w=1u l=2.6u      ; 750 ohm: 2 x 200 uA gives the 300 mV tap-level swing
XRLn vdd outn vss rppd w=1u l=2.6u      ; equal load on the true side

* followers for the lower level
XFap vdd ap fap vss npn13G2 Nx=1 selft=0        ; one emitter: 100 uA, shifts a down one Vbe
XFan vdd an fan vss npn13G2 Nx=1 selft=0               ; twin of XFap
XFbp vdd bp fbp vss npn13G2 Nx=1 selft=0        ; same follower on b: equal tap loads
XFbn vdd bn fbn vss npn13G2 Nx=1 selft=0               ; twin of XFbp
XSap fap vbn sap vss npn13G2 Nx=1 selft=0       ; one unit: 100 uA into the lower base
XSan fan vbn san vss npn13G2 Nx=1 selft=0              ; twin of XSap
XSbp fbp vbn sbp vss npn13G2 Nx=1 selft=0              ; twin of XSap
XSbn fbn vbn sbn vss npn13G2 Nx=1 selft=0              ; twin of XSbp
XRap sap vss vss rppd w=1u l=7.5u       ; unit emitter resistor
XRan san vss vss rppd w=1u l=7.5u                      ; twin of XRap
XRbp sbp vss vss rppd w=1u l=7.5u                      ; twin of XRap
XRbn sbn vss vss rppd w=1u l=7.5u                      ; twin of XRbp
XCfap fap vss cparasitic c=3f           ; follower to lower base, local wire
XCfan fan vss cparasitic c=3f                          ; twin of XCfap
XCfbp fbp vss cparasitic c=3f                          ; twin of XCfap
XCfbn fbn vss cparasitic c=3f                          ; twin of XCfbp

* gate 1: a on top, b below
XU1p outn ap up1 vss npn13G2 Nx=1 selft=0       ; one emitter at 200 uA: small base load on the tap
XU1n outp an up1 vss npn13G2 Nx=1 selft=0              ; twin of XU1p
XL1p up1 fbp tl1 vss npn13G2 Nx=1 selft=0       ; lower pair sized as the upper: same switching time
XL1n k1 fbn tl1 vss npn13G2 Nx=1 selft=0               ; twin of XL1p
XK1  outp kb k1 vss npn13G2 Nx=1 selft=0        ; cascode at the upper pair's level: both lower legs alike
XT1  tl1 vbn rt1 vss npn13G2 Nx=2 selft=0       ; two units: 200 uA, half the gate's current
XRT1 rt1 vss vss rppd w=2u l=7.5u       ; two-unit emitter resistor

* gate 2: b on top, a below
XU2p outn bp up2 vss npn13G2 Nx=1 selft=0              ; twin of XU1p
XU2n outp bn up2 vss npn13G2 Nx=1 selft=0              ; twin of XU2p
XL2p up2 fap tl2 vss npn13G2 Nx=1 selft=0              ; twin of XL1p
XL2n k2 fan tl2 vss npn13G2 Nx=1 selft=0               ; twin of XL2p
XK2  outp kb k2 vss npn13G2 Nx=1 selft=0        ; twin of XK1
XT2  tl2 vbn rt2 vss npn13G2 Nx=2 selft=0              ; twin of XT1
XRT2 rt2 vss vss rppd w=2u l=7.5u                      ; twin of XRT1

* keep-alive bleeds
* A stacked node whose lower switch is off floats up over hundreds of ps, so
* the next edge through it came late by how long it idled (0.8 ps of period
* spread at tt). An 11 uA bleed pins every such node.
XBu1 up1 vss vss rhigh w=0.5u l=50u     ; 136 kohm: 11 uA, 5 % of the tail
XBu2 up2 vss vss rhigh w=0.5u l=50u                    ; twin of XBu1
XBk1 k1 vss vss rhigh w=0.5u l=50u                     ; twin of XBu1
XBk2 k2 vss vss rhigh w=0.5u l=50u                     ; twin of XBk1

* bleed balance
* In every state outp carries one bleed more than outn, because both cascode
* bleeds land on outp and the two upper bleeds split by input. One bleed on
* outn evens the levels, which otherwise differ by 9 mV.
XKK  outn kb kk vss npn13G2 Nx=1 selft=0        ; same cascode as K1 and K2
XBkk kk vss vss rhigh w=0.5u l=50u      ; one bleed, equal to the surplus on outp

* cascode base line
* The cascode bases see the same 375 ohm as an upper base on a tap. Tied
* straight to vdd, they stopped gmin stepping of the whole loop's DC point.
XRkb vdd kb vss rppd w=2u l=2.6u        ; 375 ohm: under 1 mV of base-current drop

.ends comb_and

* ============================================================================
* Combiner
* ============================================================================
* The OR gates are the same cell with inputs and outputs inverted, so each
* level of the tree has the delay of one AND.

.subckt comb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd vss

* AND(tap 2i, not tap 2i+1)
Xand0 tap0p tap0n tap1n tap1p and0p and0n vbn vdd vss comb_and
Xand1 tap2p tap2n tap3n tap3p and1p and1n vbn vdd vss comb_and ; twin of Xand0
Xand2 tap4p tap4n tap5n tap5p and2p and2n vbn vdd vss comb_and ; twin of Xand0
Xand3 tap6p tap6n tap7n tap7p and3p and3n vbn vdd vss comb_and ; twin of Xand0

* dummy on taps 8 and 9
* Taps 8 and 9 are loaded by a full gate, biased and switching as the others,
* because a base's load depends on its tail current and on the Miller swing.
Xandd tap8p tap8n tap9n tap9p dump dumn vbn vdd vss comb_and ; twin of Xand0
XCdp dump vss cparasitic c=12f          ; stands for the OR input and its route
XCdn dumn vss cparasitic c=12f                         ; twin of XCdp

* AND to OR routes
XCa0p and0p vss cparasitic c=10f        ; estimated route along the line, equal for all four
XCa0n and0n vss cparasitic c=10f                       ; twin of XCa0p
XCa1p and1p vss cparasitic c=10f                       ; twin of XCa0p
XCa1n and1n vss cparasitic c=10f                       ; twin of XCa1p
XCa2p and2p vss cparasitic c=10f                       ; twin of XCa0p
XCa2n and2n vss cparasitic c=10f                       ; twin of XCa2p
XCa3p and3p vss cparasitic c=10f                       ; twin of XCa0p
XCa3n and3n vss cparasitic c=10f                       ; twin of XCa3p

* first OR level
Xor01 and0n and0p and1n and1p or01n or01p vbn vdd vss comb_and ; the AND cell on inverted signals: one AND delay
Xor23 and2n and2p and3n and3p or23n or23p vbn vdd vss comb_and ; twin of Xor01
XCo01p or01p vss cparasitic c=10f       ; route to the last OR, mirrored
XCo01n or01n vss cparasitic c=10f                      ; twin of XCo01p
XCo23p or23p vss cparasitic c=10f                      ; twin of XCo01p
XCo23n or23n vss cparasitic c=10f                      ; twin of XCo23p

* second OR level
Xor03 or01n or01p or23n or23p combn combp vbn vdd vss comb_and ; last OR level, the same inverted AND cell
XCop combp vss cparasitic c=8f          ; route to the output buffer
XCon combn vss cparasitic c=8f                         ; twin of XCop

.ends comb
