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
* The qn load is 20 % longer than the qp load, a 30 mV offset at balance in
* every stage. The clock is static at the DC point, so a symmetric latch sits
* at its metastable balance and the transient resolves it at a time set by
* numerical noise. With the offset the DC solver lands on qp high at every
* corner. Where it lands does not grow steadily with the offset (15 and 25 %
* each left one latch near balance at one corner), so the div bench prints the
* DC balance of every latch, and any change here must be checked against it.
.subckt div8_latch dp dn qp qn ckp ckn vbn vdd vss units=2 rload=1.5k skew=0.2
XQcp ea ckp tn vss npn13G2 Nx=2 selft=0                   ; clock pair: two emitters, no ft loss at 0.3 mA
XQcn eb ckn tn vss npn13G2 Nx=2 selft=0                ; twin of XQcp
XQdp qn dp ea vss npn13G2 Nx=1 selft=0                    ; data pair: one emitter, least load on the driver
XQdn qp dn ea vss npn13G2 Nx=1 selft=0                 ; twin of XQdp
XQhp qn qp eb vss npn13G2 Nx=1 selft=0                    ; hold pair: loop gain I*R/2VT near 6
XQhn qp qn eb vss npn13G2 Nx=1 selft=0                 ; twin of XQdp
XRp vdd qp vss rppd w=1u l={rload/260*1u-0.27u}           ; 0.3 V swing: rload times tail current
XRn vdd qn vss rppd w=1u l={rload*(1+skew)/260*1u-0.27u} ; twin of XRp, longer by skew: DC state
XQt tn vbn te vss npn13G2 Nx={units} selft=0              ; tail of units x 0.1 mA
XRt te vss vss rppd w={units*1u} l=7.5u                ; unit emitter resistor, units wide
XCp qp vss cparasitic c=4f                                ; local wiring
XCn qn vss cparasitic c=4f                             ; twin of XCp
.ends div8_latch

* ---- toggle stage: master, slave, clock followers ---------------------------
.subckt div8_stage ckp ckn qp qn vbn vdd vss units=2 rload=1.5k
XQfp vdd ckp cfp vss npn13G2 Nx=1 selft=0                 ; follower: one Vbe of level shift for the clock pair
XQfn vdd ckn cfn vss npn13G2 Nx=1 selft=0              ; twin of XQfp
XQsp cfp vbn sfp vss npn13G2 Nx=1 selft=0                 ; one unit: 0.1 mA slews 20 fF in 60 ps
XRsp sfp vss vss rppd w=1u l=7.5u                      ; unit emitter resistor
XQsn cfn vbn sfn vss npn13G2 Nx=1 selft=0              ; twin of XQfp
XRsn sfn vss vss rppd w=1u l=7.5u                      ; twin of XRsp
* master takes D from the slave's inverted output: toggle
Xmaster qn qp mp mn cfp cfn vbn vdd vss div8_latch units={units} rload={rload}
Xslave  mp mn qp qn cfn cfp vbn vdd vss div8_latch units={units} rload={rload} ; twin of Xmaster
.ends div8_stage

.subckt div8 inp inn divp divn vbn vdd vss
* 0.3 mA latches in the first stage for 1.3 GHz at the slow corner, 0.2 mA at half rate and below
Xs1 inp inn q1p q1n vbn vdd vss div8_stage units=3 rload=1k
Xs2 q1p q1n q2p q2n vbn vdd vss div8_stage units=2 rload=1.5k
Xs3 q2p q2n divp divn vbn vdd vss div8_stage units=2 rload=1.5k ; twin of Xs2
XCop divp vss cparasitic c=15f                            ; route to the converter
XCon divn vss cparasitic c=15f                         ; twin of XCop
.ends div8
