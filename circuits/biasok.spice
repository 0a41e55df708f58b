* ============================================================================
* biasok.spice : bias settled detector on vbn and vcm
* ============================================================================
* Two checks must both pass before bias_ok rises, and neither needs a
* reference beyond the bias block's own outputs.
*
* vbn settles at the Vbe of the unit leg plus the string's 0.2 V, and vcm is
* six of those 0.2 V steps. The vbn check rebuilds that sum from vcm: vcm / 6
* on a resistor plus the Vbe of a diode at 1/20 of the unit leg's density,
* with an npn pair of 1 : 20 emitters to put the density back. The pair trips
* about 10 mV below vbn's operating point at every temperature.
*
* A ratio cannot see vcm and vbn lagging together, as they do on a slow
* supply ramp while the string still follows vdd. The vcm check compares a
* buffered vcm with a copy filtered by one RC section, and passes once the
* copy trails by less than 1 % of vcm.
*
* Once both pass, a copy of vcm / R charges a small capacitor, so the delay
* to bias_ok scales with R*C as the bias block's own settling does. There is
* no latch or hysteresis anywhere, so the DC state is unique.

.subckt biasok vbn vcm bias_ok vdd vdd_lo vss

* ---- vcm / R: follower amplifier ------------------------------------------

XMO1 od  f   ot  vss sg13_hv_nmos w=4u l=2u             ; feedback input
XMO2 o   vcm ot  vss sg13_hv_nmos w=4u l=2u             ; vcm input, gate only
XMO3 od  od  vdd vdd sg13_hv_pmos w=2u l=2u             ; mirror load
XMO4 o   od  vdd vdd sg13_hv_pmos w=2u l=2u             ; twin of XMO3
XRO  ot  vss vss rppd w=0.5u l=300u                     ; tail, about 3 uA
XCO  o   vdd cap_cmim w=18u l=18u                       ; 0.5 pF: dominant pole

XMV  f   o   vdd vdd sg13_hv_pmos w=4u l=2u             ; 5 uA into six units
XRS  f   fm  vss rppd w=0.5u l=4.6u                     ; 1 % of the string
XRV1 fm  fv1 vss rppd w=0.5u l=77u                      ; 40 kohm unit
XRV2 fv1 fv2 vss rppd w=0.5u l=77u                      ; twin of XRV1
XRV3 fv2 fv3 vss rppd w=0.5u l=77u                      ; twin of XRV1
XRV4 fv3 fv4 vss rppd w=0.5u l=77u                      ; twin of XRV1
XRV5 fv4 fv5 vss rppd w=0.5u l=77u                      ; twin of XRV1
XRV6 fv5 vss vss rppd w=0.5u l=77u                      ; twin of XRV1

* ---- vbn replica ------------------------------------------------------------
* XRP is drawn short of one unit: the shortfall sets how far below vbn's
* operating point the pair trips.

XMP  p   o   vdd vdd sg13_hv_pmos w=4u l=2u             ; copy of vcm / R
XQP  p   p   ep  vss npn13G2 Nx=1 selft=0               ; diode at 1/20 of the unit density
XRP  ep  vss vss rppd w=0.5u l=75u                      ; vcm / 6 less the trip margin

* ---- comparator -------------------------------------------------------------

XQA  ca  vbn ce  vss npn13G2 Nx=1 selft=0               ; base current in the nA
XQB1 cb  p   ce  vss npn13G2 Nx=10 selft=0              ; twenty emitters on the replica side
XQB2 cb  p   ce  vss npn13G2 Nx=10 selft=0              ; twin of XQB1
XRT  ce  vss vss rppd w=0.5u l=120u                     ; tail, about 4 uA
XMCA ca  ca  vdd vdd sg13_hv_pmos w=2u l=2u             ; diode of the vbn side
XMCB cb  cb  vdd vdd sg13_hv_pmos w=2u l=2u             ; diode of the replica side
XMDA d   ca  vdd vdd sg13_hv_pmos w=2u l=2u             ; vbn side sources into d
XMDB nd  cb  vdd vdd sg13_hv_pmos w=2u l=2u             ; replica side, turned around
XMNB nd  nd  vss vss sg13_hv_nmos w=2u l=2u             ; diode of the turned copy
XMND d   nd  vss vss sg13_hv_nmos w=2u l=2u             ; sinks from d

* ---- vcm settled --------------------------------------------------------------
* The section's 0.28 us sits a little under the preset filters' slow pole
* (0.4 us). Both are rppd and cmim, so the ratio holds at every corner. The
* charge current of XCL flows through XMV and briefly lifts the copy into
* the vbn replica while vcm still rises, which only delays the vbn check.

XRL  f   fl  vss rppd w=0.5u l=290u                     ; 150 kohm
XCL  fl  vss cap_cmim w=35u l=35u                       ; about 1.85 pF: 0.28 us
XML1 hx  fl  lt  vss sg13_hv_nmos w=4u l=2u             ; filtered side
XML2 hd  fm  lt  vss sg13_hv_nmos w=4u l=2u             ; 1 % below vcm
XML3 hx  hx  vdd vdd sg13_hv_pmos w=2u l=2u             ; mirror load
XML4 hd  hx  vdd vdd sg13_hv_pmos w=2u l=2u             ; twin of XML3
XRLT lt  vss vss rppd w=0.5u l=300u                     ; tail, about 3 uA

* ---- delay into the 1.2 V domain --------------------------------------------

XMS  sb  o   vdd vdd sg13_hv_pmos w=1u l=2u             ; quarter copy of vcm / R
XMSN sb  sb  vss vss sg13_hv_nmos w=1u l=4u             ; diode of the charge current
XMK  kn  sb  vss vss sg13_hv_nmos w=1u l=4u             ; charge current sink
XMKS hp  d   kh  vss sg13_hv_nmos w=1u l=0.45u          ; on while vbn is above the trip
XMKH kh  hd  kn  vss sg13_hv_nmos w=1u l=0.45u          ; on once vcm has settled
XMKP hp  hp  vdd_lo vdd_lo sg13_lv_pmos w=1u l=1u       ; turns the sink into a source
XMKC k   hp  vdd_lo vdd_lo sg13_lv_pmos w=1u l=1u       ; twin of XMKP
XCK  k   vss cap_cmim w=7u l=7u                         ; about 0.08 pF
* With vdd down, or vcm at zero, nothing sources into k, so this leak holds
* bias_ok low from vdd_lo alone.
XMKL k   vdd_lo vss vss sg13_lv_nmos w=0.15u l=40u      ; leak to vss

* ---- output -----------------------------------------------------------------

XMIN kb  k   vss vss       sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter on the delay node
XMIP kb  k   vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMIN
XMON bias_ok kb vss vss       sg13_lv_nmos w=0.5u l=0.13u ; drives two reset inputs only
XMOP bias_ok kb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMON

.ends biasok
