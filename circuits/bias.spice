**********************************************************************
* bias.spice  --  bandgap, tail bias, presets and pump reference
**********************************************************************

.subckt bias vbn vcm vpre_lo vpre_hi icp vdd vss

* bandgap core
XQ1 ca vbg e1 vss npn13G2 Nx=8 selft=0                      ; eight emitters: dVbe = Vt ln 8
XQ2 cb vbg ee vss npn13G2 Nx=1 selft=0                      ; unit emitter, same current as Q1
XR1 e1 ee vss rppd w=1u l=20u                       ; 5.3 kohm: dVbe / 10 uA
XR2 ee vss vss rppd w=1u l=63u                      ; PTAT share set for the flattest vbg, -40 to 125 C
XMP1 ca cb vdd vdd sg13_hv_pmos w=4u l=2u           ; mirror load, long for matching
XMP2 cb cb vdd vdd sg13_hv_pmos w=4u l=2u           ; diode on the undegenerated side
XCC1 ca vdd cap_cmim w=18u l=18u                    ; 0.5 pF: dominant pole, tied to vdd for rejection

* output stage and reference string
XMP3 vtop ca vdd vdd sg13_hv_pmos w=8u l=2u         ; 20 uA into the string at the mirror's vsg
XCC2 vtop vss cap_cmim w=7u l=7u                    ; small load, keeps the second pole high
XRS1 vtop thi vss rppd w=1u l=38u                   ; string of 9.5u units, 0.05 V each: 4 units
XRS2 thi tmid vss rppd w=1u l=38u                   ; 4 units: vcm 0.2 V below vpre_hi
XRS3 tmid vbg vss rppd w=1u l=24u                   ; vbg tap placed so that vcm reads 1.2 V
XRS4 vbg tlo vss rppd w=1u l=14u                    ; vpre_lo 0.2 V below vcm
XRS5 tlo tr vss rppd w=1u l=152u                    ; 16 units
XRS6 tr vss vss rppd w=1u l=38u                     ; 4 units: 0.2 V, the unit leg's I*R

* start-up
XMS1 su vss vdd vdd sg13_hv_pmos w=0.5u l=20u       ; weak pull-up, about 2 uA
XMS2 su vbg vss vss sg13_hv_nmos w=2u l=1u          ; releases start-up once vbg is up
XMS3 ca su vss vss sg13_hv_nmos w=1u l=1u           ; pulls the output stage on from zero

* preset filters
XRF1 thi vpre_hi vss rppd w=0.5u l=290u           ; 150 kohm with 4 pF: pole near 270 kHz
XCF1 vpre_hi vss cap_cmim w=52u l=52u
XRF2 tmid vcm vss rppd w=0.5u l=290u
XCF2 vcm vss cap_cmim w=52u l=52u
XRF3 tlo vpre_lo vss rppd w=0.5u l=290u
XCF3 vpre_lo vss cap_cmim w=52u l=52u
XRF4 tr vrf vss rppd w=0.5u l=290u
XCF4 vrf vss cap_cmim w=52u l=52u

* amplifier bias, filtered
XMB1 nb cb vdd vdd sg13_hv_pmos w=4u l=2u           ; copy of the 10 uA core current
XMB2 nb nb vss vss sg13_hv_nmos w=4u l=2u
XCB1 nb vss cap_cmim w=52u l=52u                    ; 4 pF: first ripple filter pole
XMB3 pb nb vss vss sg13_hv_nmos w=4u l=2u
XMB4 pb pb vdd vdd sg13_hv_pmos w=4u l=2u           ; bias line of the amplifier
XCB2 pb vdd cap_cmim w=52u l=52u                    ; 4 pF to vdd: vsg held under ripple

* tail bias amplifier
XMA1 ta pb vdd vdd sg13_hv_pmos w=8u l=2u           ; 20 uA tail
XMA2 a1 vrf ta vdd sg13_hv_pmos w=20u l=1u          ; wide pair: low vgs for a 0.2 V common mode
XMA3 n1 re ta vdd sg13_hv_pmos w=20u l=1u
XMA4 n1 n1 vss vss sg13_hv_nmos w=4u l=2u           ; mirror load
XMA5 a1 n1 vss vss sg13_hv_nmos w=4u l=2u
XMA6 a2 a1 vss vss sg13_hv_nmos w=16u l=2u          ; 4x the mirror: 40 uA at zero offset
XMA7 a2 pb vdd vdd sg13_hv_pmos w=16u l=2u          ; 40 uA load
XCC3 a2 a1 cap_cmim w=26u l=26u                     ; 1 pF Miller
XQF vdd a2 vbn vss npn13G2 Nx=2 selft=0                      ; follower, low output impedance
XCB vbn vss cap_cmim w=82u l=82u                    ; 10 pF decoupling
XRB vbn vss vss rppd w=1u l=38u                     ; 10 kohm: 100 uA keeps the follower fast unloaded

* replica unit leg and pump reference
XQR cr vbn re vss npn13G2 Nx=1 selft=0                      ; replica of the unit tail
XRR re vss vss rppd w=1u l=7.5u                     ; the unit emitter resistor
XMR1 cr cr vdd vdd sg13_hv_pmos w=20u l=2u          ; takes the 100 uA replica current
XMR2 icp cr vdd vdd sg13_hv_pmos w=10u l=2u         ; half of it: 50 uA

.ends bias
