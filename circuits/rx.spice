* ---------------------------------------------------------------------------
* rx.spice : reference receiver, 100 ohm termination, two CML stages
* ---------------------------------------------------------------------------
* The input pair has a 3:1 emitter-area ratio. This builds in an offset of
* VT*ln(3), 28 mV at 27 C, so a 0 V input (far die off) leaves the output
* static, high on rxp, and the divider behind it stops instead of
* free-running. The kit's mismatch model gives each npn13G2 a 10 % area
* sigma, about 3.5 mV sigma for the pair, so the offset is near 8 sigma. It shifts
* the rising and falling input crossings by about 3 ps each at 300 mV pp.
*
* Self-heating is off (selft=0) on every npn13G2: with it on, the kit's
* VBIC thermal node turns NaN in these transients and the time step stalls.

.subckt rx refp refn rxp rxn vbn vdd vss

* termination
XRtp refp tmid vss rppd w=4u l=0.5u               ; 50 ohm: half of 100 ohm; 4 um wide for 1.5 mA peak
XRtn refn tmid vss rppd w=4u l=0.5u               ; 50 ohm: the other half
XCtm tmid vss cap_cmim w=20u l=20u                ; 0.6 pF: AC common-mode ground at the midpoint

* stage 1, 0.8 mA
XQ1a s1n refp e1 vss npn13G2 Nx=6 selft=0         ; six emitters against two: the built-in offset
XQ1b s1p refn e1 vss npn13G2 Nx=2 selft=0         ; two emitters: 0.4 mA at the switching point
XR1p vdd s1p vss rppd w=2u l=2.6u                 ; 375 ohm: 0.3 V swing at 0.8 mA
XR1n vdd s1n vss rppd w=2u l=2.6u                 ; 375 ohm: matched to the other side
XQ1t e1 vbn t1 vss npn13G2 Nx=8 selft=0           ; eight units: 0.8 mA tail
XR1t t1 vss vss rppd w=8u l=7.5u                  ; unit emitter resistor, eight wide
XC1p s1p vss cparasitic c=6f                      ; wire to stage 2
XC1n s1n vss cparasitic c=6f                           ; twin of XC1p

* stage 2, 1.2 mA, tap-level output
XQ2a rxn s1p e2 vss npn13G2 Nx=4 selft=0          ; four emitters: 0.6 mA each at balance
XQ2b rxp s1n e2 vss npn13G2 Nx=4 selft=0               ; twin of XQ2a
XR2p vdd rxp vss rppd w=3u l=2.6u                 ; 250 ohm: 0.3 V swing at 1.2 mA
XR2n vdd rxn vss rppd w=3u l=2.6u                      ; twin of XR2p
XQ2t e2 vbn t2a vss npn13G2 Nx=6 selft=0          ; six units, twice: 1.2 mA tail
XR2t t2a vss vss rppd w=6u l=7.5u                      ; unit emitter resistor, six wide
XQ2u e2 vbn t2b vss npn13G2 Nx=6 selft=0               ; twin of XQ2t
XR2u t2b vss vss rppd w=6u l=7.5u                      ; twin of XR2t
XC2p rxp vss cparasitic c=20f                     ; route to the lead cell and div8
XC2n rxn vss cparasitic c=20f                          ; twin of XC2p

.ends rx
