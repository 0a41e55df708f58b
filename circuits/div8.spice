* ---------------------------------------------------------------------------
* div8.spice : CML divide-by-8, three master-slave toggle stages
* ---------------------------------------------------------------------------
* Data and hold pairs sit on the upper level and take tap-level signals
* straight. Each stage's clock goes down one Vbe through its own emitter
* followers to the lower (clock) pair, which leaves the unit tail about 0.45 V
* of collector-emitter voltage at every corner.

* ---- CML D latch: transparent while ckp > ckn ------------------------------
.subckt div8_latch dp dn qp qn ckp ckn vbn vdd vss units=2 rload=1.5k
XQcp ea ckp tn vss npn13G2 Nx=2          ; clock pair: two emitters, no ft loss at 0.3 mA
XQcn eb ckn tn vss npn13G2 Nx=2
XQdp qn dp ea vss npn13G2 Nx=1           ; data pair: one emitter, least load on the driver
XQdn qp dn ea vss npn13G2 Nx=1
XQhp qn qp eb vss npn13G2 Nx=1           ; hold pair: loop gain I*R/2VT near 6
XQhn qp qn eb vss npn13G2 Nx=1
XRp vdd qp vss rppd w=1u l={rload/260u*1u-0.27u}   ; 0.3 V swing: rload times tail current
XRn vdd qn vss rppd w=1u l={rload/260u*1u-0.27u}
XQt tn vbn te vss npn13G2 Nx={units}     ; tail of units x 0.1 mA
XRt te vss vss rppd w={units*1u} l=7.5u
XCp qp vss cparasitic c=4f               ; local wiring
XCn qn vss cparasitic c=4f
.ends div8_latch

* ---- toggle stage: master, slave, clock followers ---------------------------
.subckt div8_stage ckp ckn qp qn vbn vdd vss units=2 rload=1.5k
XQfp vdd ckp cfp vss npn13G2 Nx=1         ; follower: one Vbe of level shift for the clock pair
XQfn vdd ckn cfn vss npn13G2 Nx=1
XQsp cfp vbn sfp vss npn13G2 Nx=1         ; one unit: 0.1 mA slews 20 fF in 60 ps
XRsp sfp vss vss rppd w=1u l=7.5u
XQsn cfn vbn sfn vss npn13G2 Nx=1
XRsn sfn vss vss rppd w=1u l=7.5u
Xmaster qn qp mp mn cfp cfn vbn vdd vss div8_latch units={units} rload={rload}   ; D = Qbar: toggle
Xslave  mp mn qp qn cfn cfp vbn vdd vss div8_latch units={units} rload={rload}
.ends div8_stage

.subckt div8 inp inn divp divn vbn vdd vss
Xs1 inp inn q1p q1n vbn vdd vss div8_stage units=3 rload=1k      ; 0.3 mA latches: 1.3 GHz at the slow corner
Xs2 q1p q1n q2p q2n vbn vdd vss div8_stage units=2 rload=1.5k    ; half the rate: 0.2 mA
Xs3 q2p q2n divp divn vbn vdd vss div8_stage units=2 rload=1.5k
XCop divp vss cparasitic c=15f           ; route to the converter
XCon divn vss cparasitic c=15f
.ends div8
