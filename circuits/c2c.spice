* ==========================================================================
* c2c.spice  CML tap to 1.2 V CMOS converter
* ==========================================================================

.subckt c2c inp inn out vbn vdd vdd_lo vss

* level shift, 2.5 V side
XQ1  vdd inp e1 vss npn13G2 Nx=1 selft=0               ; follower: one emitter keeps the tap load small
XQ2  vdd inn e2 vss npn13G2 Nx=1 selft=0               ; follower: twin of XQ1
XR1  e1 d1 vss rppd w=1u l=17u                 ; 0.45 V drop at 100 uA puts d1 near 1.1 V
XR2  e2 d2 vss rppd w=1u l=17u                 ; twin of XR1
XQ3  d1 vbn t1 vss npn13G2 Nx=1 selft=0                ; one unit leg: 100 uA
XR3  t1 vss vss rppd w=1u l=7.5u               ; unit degeneration
XQ4  d2 vbn t2 vss npn13G2 Nx=1 selft=0                ; one unit leg: 100 uA
XR4  t2 vss vss rppd w=1u l=7.5u               ; unit degeneration
XC5  e1 d1 cap_cmim w=4.5u l=4.5u              ; 30 fF: passes the edge around XR1
XC6  e2 d2 cap_cmim w=4.5u l=4.5u              ; twin of XC5

* The drop across XR1 and XR2 is a resistor ratio times the unit drop, so the
* comparator's input common mode follows the tap minus one Vbe at every corner.

* comparator, 1.2 V side
XMN1 g1 d1 s vss sg13_lv_nmos w=3u l=0.15u     ; pair: low overdrive, so 0.3 V steers it fully
XMN2 g2 d2 s vss sg13_lv_nmos w=3u l=0.15u     ; twin of XMN1
XRT  s vss vss rppd w=1u l=26u                  ; tail: a resistor, not a gate at vdd_lo, keeps the overdrive in hand at fast
XMP1 g1 g1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ; diode of the rising path
XMP2 z g1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u  ; 1:1 copy pulls z up when inp is high
XMP3 g2 g2 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ; diode of the falling path
XMP4 h g2 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u  ; 1:1 copy into the nmos mirror
XMN4 h h vss vss sg13_lv_nmos w=0.5u l=0.13u     ; diode, half the pmos width: nmos twice as strong
XMN5 z h vss vss sg13_lv_nmos w=0.5u l=0.13u     ; pulls z down when inn is high

* output buffer
XMN6 zb z vss vss sg13_lv_nmos w=0.3u l=0.13u       ; high trip: z falls slowly, rises fast
XMP6 zb z vdd_lo vdd_lo sg13_lv_pmos w=1.2u l=0.13u ; 4:1 puts the trip near 0.75 V
XMN7 out zb vss vss sg13_lv_nmos w=1u l=0.13u       ; drives one pfd or sampler input and wire
XMP7 out zb vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ; 2:1 for equal edges

* wire loads
XC1 d1 vss cparasitic c=2f                     ; shift resistor to pair gate
XC2 d2 vss cparasitic c=2f                     ; twin of XC1
XC3 z vss cparasitic c=1f                      ; local
XC4 out vss cparasitic c=3f                    ; output stub

.ends c2c
