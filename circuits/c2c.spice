* ==========================================================================
* c2c.spice  CML tap to 1.2 V CMOS converter
* ==========================================================================

* The rising edge of out, the one the detector uses, comes from the pair
* pulling z down directly; the mirror only sets the falling edge.

.subckt c2c inp inn out vbn vdd vdd_lo vss

* ==========================================================================
* Input followers and level shift
* ==========================================================================
* One sink under a resistor bridge sets the shift of both sides, so sink
* mismatch cannot offset the pair. Separate sinks under each resistor gave
* about 2 ps of delay sigma in each converter.
XQ1  vdd inp e1 vss npn13G2 Nx=1 selft=0            ; one emitter keeps the tap load small
XQ2  vdd inn e2 vss npn13G2 Nx=1 selft=0            ; twin of XQ1
XR1  e1  d1 vss rppd w=1u l=22u                     ; 0.58 V drop at 100 uA: pair gates near 1.0 V
XR2  e2  d2 vss rppd w=1u l=22u                     ; twin of XR1
XC1  e1  d1 cap_cmim w=9u l=9u                      ; 120 fF, ten times the pair gate: the edge passes whole
XC2  e2  d2 cap_cmim w=9u l=9u                      ; twin of XC1
XR5  d1  x  vss rppd w=1u l=19u                     ; bridge leg: leaves the shared sink its headroom below the pair gates
XR6  d2  x  vss rppd w=1u l=19u                     ; twin of XR5
XQ3  x   vbn t  vss npn13G2 Nx=2 selft=0            ; two units, 200 uA for both sides; its mismatch moves both sides alike
XR3  t   vss vss rppd w=2u l=7.5u                   ; unit degeneration, twice as wide for two units

* ==========================================================================
* Comparator, 1.2 V side
* ==========================================================================
XMN1 z   d1 s   vss    sg13_lv_nmos w=4u l=0.13u    ; 0.27 V at the gates only just steers the pair, so its mismatch reaches the skew
XMN2 g   d2 s   vss    sg13_lv_nmos w=4u l=0.13u    ; twin of XMN1
XRT  s   vss vss rppd w=5u l=12u                    ; about 300 uA at tt: sets the slew of z
XMP1 g   g  vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ; mirror diode
XMP2 z   g  vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u ; 1.5 times the diode: faster rising z

* ==========================================================================
* Output
* ==========================================================================
* A steep edge at out keeps the detector's own threshold out of the skew.
XMN3 out z  vss    vss    sg13_lv_nmos w=2.8u l=0.13u ; trip above 0.6 V: z falls only to the tail node
XMP3 out z  vdd_lo vdd_lo sg13_lv_pmos w=7.2u l=0.13u ; drives the detector input and its 8 fF route

* wire loads
XC3  d1  vss cparasitic c=2f                       ; shift resistor to pair gate
XC4  d2  vss cparasitic c=2f                       ; twin of XC3
XC5  z   vss cparasitic c=1f                       ; local node
XC6  out vss cparasitic c=3f                       ; output stub

.ends c2c
