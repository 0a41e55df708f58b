* ---------------------------------------------------------------------------
* div8.spice : CML divide-by-8, three master-slave toggle stages
* ---------------------------------------------------------------------------
* Data and hold pairs sit on the upper level and take tap-level signals
* straight. Each stage's clock goes down one Vbe through its own emitter
* followers to the lower (clock) pair, which leaves the unit tail 0.5 V or more
* of collector-emitter voltage at every corner.
*
* Self-heating is off (selft=0) on every npn13G2: with it on, the kit's
* VBIC thermal node turns NaN in these transients and the time step stalls.

* ---- CML D latch: transparent while ckp > ckn ------------------------------
* A reset pair beside the clock pair: while rst is high (above every clock
* base) XQr takes the whole tail into qn, so qp is high and the latch has one
* DC state. Without it the latch is bistable at the DC point (clock static)
* and the solver picks a side by numerical accident. XQd is its always-off
* twin on qp, so both outputs carry the same collector load.
.subckt div8_latch dp dn qp qn ckp ckn rst vbn vdd vss units=2 rload=1.5k skew=0.2
XQcp ea ckp tn vss npn13G2 Nx=2 selft=0                   ; clock pair: two emitters, no ft loss at 0.3 mA
XQcn eb ckn tn vss npn13G2 Nx=2 selft=0                ; twin of XQcp
XQdp qn dp ea vss npn13G2 Nx=1 selft=0                    ; data pair: one emitter, least load on the driver
XQdn qp dn ea vss npn13G2 Nx=1 selft=0                 ; twin of XQdp
XQhp qn qp eb vss npn13G2 Nx=1 selft=0                    ; hold pair: loop gain I*R/2VT near 6
XQhn qp qn eb vss npn13G2 Nx=1 selft=0                 ; twin of XQhp
XRp vdd qp vss rppd w=1u l={rload/260*1u-0.27u}           ; 0.3 V swing: rload times tail current
XRn vdd qn vss rppd w=1u l={rload*(1+skew)/260*1u-0.27u} ; twin of XRp, longer by skew: the 30 mV lean the latches had before the reset, kept because the far-die-off rows were measured with it
XQr qn rst tn vss npn13G2 Nx=1 selft=0                    ; reset: one emitter, the tail's whole current at rst high
XQd qp vss tn vss npn13G2 Nx=1 selft=0                    ; twin of XQr, base at vss: never on, equal load on qp
XQt tn vbn te vss npn13G2 Nx={units} selft=0              ; tail of units x 0.1 mA
XRt te vss vss rppd w={units*1u} l=7.5u                ; unit emitter resistor, units wide
XCp qp vss cparasitic c=4f                                ; local wiring
XCn qn vss cparasitic c=4f                             ; twin of XCp
.ends div8_latch

* ---- toggle stage: master, slave, clock followers ---------------------------
.subckt div8_stage ckp ckn qp qn rst vbn vdd vss units=2 rload=1.5k
XQfp vdd ckp cfp vss npn13G2 Nx=1 selft=0                 ; follower: one Vbe of level shift for the clock pair
XQfn vdd ckn cfn vss npn13G2 Nx=1 selft=0              ; twin of XQfp
XQsp cfp vbn sfp vss npn13G2 Nx=1 selft=0                 ; one unit: 0.1 mA slews 20 fF in 60 ps
XRsp sfp vss vss rppd w=1u l=7.5u                      ; unit emitter resistor
XQsn cfn vbn sfn vss npn13G2 Nx=1 selft=0              ; twin of XQsp
XRsn sfn vss vss rppd w=1u l=7.5u                      ; twin of XRsp
* master takes D from the slave's inverted output: toggle
Xmaster qn qp mp mn cfp cfn rst vbn vdd vss div8_latch units={units} rload={rload}
Xslave  mp mn qp qn cfn cfp rst vbn vdd vss div8_latch units={units} rload={rload} ; twin of Xmaster
.ends div8_stage

* ---- reset level shift -------------------------------------------------------
* rst_n is the IP's 1.2 V reset (low = reset). rst is a 2.5 V CMOS copy of
* its complement: at vdd while in reset, above the highest clock base (about
* vdd - Vbe) by far more than the 5 VT that steer a whole tail; at vss
* otherwise, below every clock base. Static: no current outside the edges.
.subckt div8_rst rst_n rst vdd vdd_lo vss
XMPI rsti rst_n vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u    ; 1.2 V inverter: the complement the shift needs
XMNI rsti rst_n vss    vss    sg13_lv_nmos w=0.5u l=0.13u  ; 2:1 for even edges
XN1 rstb rsti  vss vss sg13_hv_nmos w=4u l=0.5u            ; pull-down at a 1.2 V gate outdrives XP1
XN2 rsth rst_n vss vss sg13_hv_nmos w=4u l=0.5u            ; twin of XN1
XP1 rstb rsth vdd vdd sg13_hv_pmos w=1u l=0.5u             ; cross-coupled loads, weak against the nmos
XP2 rsth rstb vdd vdd sg13_hv_pmos w=1u l=0.5u             ; twin of XP1
XPO rst rstb vdd vdd sg13_hv_pmos w=4u l=0.5u              ; output inverter: six reset bases, a few uA at most
XNO rst rstb vss vss sg13_hv_nmos w=2u l=0.5u              ; 2:1 for even edges
.ends div8_rst

.subckt div8 inp inn divp divn rst_n vbn vdd vdd_lo vss
Xrst rst_n rst vdd vdd_lo vss div8_rst
* 0.3 mA latches in the first stage for 1.3 GHz at the slow corner, 0.2 mA at half rate and below
Xs1 inp inn q1p q1n rst vbn vdd vss div8_stage units=3 rload=1k
Xs2 q1p q1n q2p q2n rst vbn vdd vss div8_stage units=2 rload=1.5k
Xs3 q2p q2n divp divn rst vbn vdd vss div8_stage units=2 rload=1.5k ; twin of Xs2
XCop divp vss cparasitic c=15f                            ; route to the converter
XCon divn vss cparasitic c=15f                         ; twin of XCop
.ends div8
