* ============================================================================
* bias.spice : bandgap, tail bias, presets and pump reference
* ============================================================================

.subckt bias vbn vcm vpre_lo vpre_hi icp vdd vss

* ---- bandgap core -----------------------------------------------------------

XQ1  ca  vbg e1  vss npn13G2 Nx=8 selft=0              ; eight emitters: dVbe = Vt ln 8
XQ2  cb  vbg ee  vss npn13G2 Nx=1 selft=0              ; unit emitter, same current as Q1
XR1  e1  ee  vss rppd w=1u l=20u                       ; 5.3 kohm: dVbe / 10 uA
XR2  ee  vss vss rppd w=1u l=63u                       ; PTAT share set for the flattest vbg
XMP1 ca  cb  vdd vdd sg13_hv_pmos w=4u l=2u            ; mirror load, long for matching
XMP2 cb  cb  vdd vdd sg13_hv_pmos w=4u l=2u            ; diode on the undegenerated side
XCC1 ca  vdd cap_cmim w=18u l=18u                      ; 0.5 pF: dominant pole, tied to vdd for rejection
XCC4 cb  vss cap_cmim w=2.5u l=2.5u                    ; about 10 fF: trims the presets' 10 MHz ripple

* ---- output stage and reference string --------------------------------------

XMP3 vtop ca   vdd vdd sg13_hv_pmos w=8u l=2u          ; 20 uA into the string at the mirror's vsg
XCC2 vtop vss  cap_cmim w=7u l=7u                      ; small load, keeps the second pole high
XRS1 vtop thi  vss rppd w=1u l=38u                     ; string of 9.5u units, 0.05 V each: 4 units
XRS2 thi  tmid vss rppd w=1u l=38u                     ; 4 units: vcm 0.2 V below vpre_hi
XRS3 tmid vbg  vss rppd w=1u l=24u                     ; vbg tap placed so that vcm reads 1.2 V
XRS4 vbg  tlo  vss rppd w=1u l=14u                     ; vpre_lo 0.2 V below vcm
XRS5 tlo  tr   vss rppd w=1u l=152u                    ; 16 units
XRS6 tr   vss  vss rppd w=1u l=38u                     ; 4 units: 0.2 V, the unit leg's I*R

* ---- start-up -----------------------------------------------------------------
* MS1 is sized for several uA, not a trickle. With a 2 uA pull-up the
* operating point was found only by a transient from zero; lengths of 2 to
* 4 um solve it by gmin stepping at every corner, -40 to 125 C, vdd +-5 %.

XMS1 su vss vdd vdd sg13_hv_pmos w=0.5u l=3u           ; pull-up, several uA: holds su where MS2 is off
XMS2 su vbg vss vss sg13_hv_nmos w=2u l=1u             ; releases start-up once vbg is up
XMS3 ca su  vss vss sg13_hv_nmos w=1u l=1u             ; pulls the output stage on from zero

* ---- preset filters ---------------------------------------------------------
* Each preset filter is two RC sections of 75 kohm and 2 pF, the same
* resistor and capacitor area as one 150 kohm, 4 pF section. The slow pole moves from
* 0.6 us to about 0.4 us, and at 10 MHz the pair rejects 8 dB more.

XRF1 thi  fh      vss rppd w=0.5u l=145u               ; 75 kohm
XCF1 fh   vss     cap_cmim w=36.5u l=36.5u             ; 2 pF
XRF2 fh   vpre_hi vss rppd w=0.5u l=145u               ; twin of XRF1
XCF2 vpre_hi vss  cap_cmim w=36.5u l=36.5u             ; twin of XCF1
XRF3 tmid fm      vss rppd w=0.5u l=145u               ; twin of XRF1
XCF3 fm   vss     cap_cmim w=36.5u l=36.5u             ; twin of XCF1
XRF4 fm   vcm     vss rppd w=0.5u l=145u               ; twin of XRF2
XCF4 vcm  vss     cap_cmim w=36.5u l=36.5u             ; twin of XCF2
XRF5 tlo  fl      vss rppd w=0.5u l=145u               ; twin of XRF1
XCF5 fl   vss     cap_cmim w=36.5u l=36.5u             ; twin of XCF1
XRF6 fl   vpre_lo vss rppd w=0.5u l=145u               ; twin of XRF2
XCF6 vpre_lo vss  cap_cmim w=36.5u l=36.5u             ; twin of XCF2

* The amplifier's reference keeps one 150 kohm, 4 pF section: its input pair
* couples tail ripple onto vrf, and the larger capacitor there is worth 6 dB
* on vbn at 10 MHz.
XRF7 tr   vrf     vss rppd w=0.5u l=290u               ; 150 kohm with 4 pF: pole near 270 kHz
XCF7 vrf  vss     cap_cmim w=52u l=52u                 ; 4 pF

* ---- amplifier bias, filtered -----------------------------------------------

XMB1 nb  cb    vdd vdd sg13_hv_pmos w=4u l=2u          ; copy of the 10 uA core current
XMB2 nb  nb    vss vss sg13_hv_nmos w=4u l=2u          ; diode of the bias line
XCB1 nb  vss   cap_cmim w=52u l=52u                    ; 4 pF: first ripple filter pole
XMB3 pb  nb    vss vss sg13_hv_nmos w=4u l=2u          ; twin of XMB2
XMB4 pb  pb    vdd vdd sg13_hv_pmos w=4u l=2u          ; bias line of the amplifier
XCB2 pb  vdd   cap_cmim w=52u l=52u                    ; 4 pF to vdd: vsg held under ripple

* ---- tail bias amplifier ----------------------------------------------------

XMA1 ta  pb  vdd vdd sg13_hv_pmos w=8u l=2u            ; 20 uA tail
XMA2 a1  vrf ta  vdd sg13_hv_pmos w=20u l=1u           ; wide pair: low vgs for a 0.2 V common mode
XMA3 n1  re  ta  vdd sg13_hv_pmos w=20u l=1u           ; twin of XMA2
XMA4 n1  n1  vss vss sg13_hv_nmos w=4u l=2u            ; mirror load
XMA5 a1  n1  vss vss sg13_hv_nmos w=4u l=2u            ; twin of XMA4
XMA6 a2  a1  vss vss sg13_hv_nmos w=16u l=2u           ; 4x the mirror: 40 uA at zero offset
XMA7 a2  pb  vdd vdd sg13_hv_pmos w=16u l=2u           ; 40 uA load
XCC3 a2  a1  cap_cmim w=26u l=26u                      ; 1 pF Miller
XQF  vdd a2  vbn vss npn13G2 Nx=2 selft=0              ; follower, low output impedance
XCB  vbn vss cap_cmim w=66u l=66u                      ; 6.5 pF decoupling: 10 pF passed more 10 MHz ripple
XRB  vbn vss vss rppd w=1u l=38u                       ; 10 kohm: 100 uA keeps the follower fast unloaded

* ---- replica unit leg and pump reference ------------------------------------

XQR  cr  vbn re  vss npn13G2 Nx=1 selft=0              ; replica of the unit tail
XRR  re  vss vss rppd w=1u l=7.5u                      ; the unit emitter resistor
XMR1 cr  cr  vdd vdd sg13_hv_pmos w=20u l=2u           ; takes the 100 uA replica current
XMR2 icp cr  vdd vdd sg13_hv_pmos w=10u l=2u           ; half of it: 50 uA

.ends bias
