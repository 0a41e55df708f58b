* ==========================================================================
* pfd.spice  tristate phase-frequency detector with arm and window
* ==========================================================================

* Each half is a dynamic edge cell. Node a (armed) charges while the clock is
* low; a clock edge with a high discharges b, and the output inverter sets up
* or dn. The reset recharges b through its own pmos, and pulls a low only
* while the cell's clock is still high: a then stays low until the clock
* falls, so that clock cannot set the cell twice. A cell whose clock has
* already fallen keeps a high through the reset and takes its next edge as
* soon as the reset ends.

.subckt pfd ref fb arm up dn win vdd_lo vss

* ==========================================================================
* Edge cells
* ==========================================================================
* The b nodes set every delay in the detector, so their stacks are wide and
* everything else they drive is kept small. The output pmos must still lift
* up and dn to the rail before the reset ends them: runt pulses at lock left
* a dead zone of about 4 ps with the pump. An output still rising when the
* reset comes also widens the pulse that rose first, so the pulse-width gain
* of the detector is above one (1.21 to 1.24, pfdgain bench).

* up cell, clocked by fb
XMA1  a_up  fb    vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; arms while the clock is low, reset or not
XMA2  a_up  r_up  a_upx  vss    sg13_lv_nmos w=3u    l=0.13u ; disarm, only with the clock high
XMA3  a_upx fb    vss    vss    sg13_lv_nmos w=5u    l=0.13u ; clock foot of the disarm: a falls inside the reset
XMB1  b_up  a_up  vdd_lo vdd_lo sg13_lv_pmos w=8u    l=0.13u ; holds b clear while the clock stays high
XMB2  b_up  fb    b_upx  vss    sg13_lv_nmos w=4u    l=0.13u ; clock next to b: the late input on top
XMB3  b_upx a_up  b_upy  vss    sg13_lv_nmos w=4u    l=0.13u ; stacked pair, wide: fast set
XMB4  b_upy arm   vss    vss    sg13_lv_nmos w=8u    l=0.13u ; no set while disarmed: twin of XMD4
XMQ5  qi_up b_up  vss    vss    sg13_lv_nmos w=0.7u  l=0.13u ; private copy of up for the window nand
XMQ6  qi_up b_up  vdd_lo vdd_lo sg13_lv_pmos w=1.4u  l=0.13u ; its strength sets the window width
XMQ1  up    b_up  vss    vss    sg13_lv_nmos w=3u    l=0.13u ; output to the pump
XMQ2  up    b_up  vdd_lo vdd_lo sg13_lv_pmos w=2.75u l=0.13u ; full-swing pulses under the pump load before the reset

* dn cell, clocked by ref; twin of the up cell
XMC1  a_dn  ref   vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; twin of XMA1
XMC2  a_dn  r_dn  a_dnx  vss    sg13_lv_nmos w=3u    l=0.13u ; twin of XMA2
XMC3  a_dnx ref   vss    vss    sg13_lv_nmos w=5u    l=0.13u ; twin of XMA3
XMD1  b_dn  a_dn  vdd_lo vdd_lo sg13_lv_pmos w=8u    l=0.13u ; twin of XMB1
XMD2  b_dn  ref   b_dnx  vss    sg13_lv_nmos w=4u    l=0.13u ; twin of XMB2
XMD3  b_dnx a_dn  b_dny  vss    sg13_lv_nmos w=4u    l=0.13u ; twin of XMB3
XMD4  b_dny fbseen vss   vss    sg13_lv_nmos w=8u    l=0.13u ; start foot: twice the stack, a static gate in lock
XMQ7  qi_dn b_dn  vss    vss    sg13_lv_nmos w=0.7u  l=0.13u ; twin of XMQ5
XMQ8  qi_dn b_dn  vdd_lo vdd_lo sg13_lv_pmos w=1.4u  l=0.13u ; twin of XMQ6
XMQ3  dn    b_dn  vss    vss    sg13_lv_nmos w=3u    l=0.13u ; twin of XMQ1
XMQ4  dn    b_dn  vdd_lo vdd_lo sg13_lv_pmos w=2.75u l=0.13u ; twin of XMQ2

* ==========================================================================
* Reset
* ==========================================================================
* r_up = not((b_up or b_dn) and arm), r_dn likewise. One gate from both b
* nodes to the cells keeps the overlap short; b_up and b_dn swap stack places
* between the two gates to even out their timing.

* reset of the up cell
XMS1  r_upx b_up  vdd_lo vdd_lo sg13_lv_pmos w=8u    l=0.13u ; series pair: both set
XMS2  r_up  b_dn  r_upx  vdd_lo sg13_lv_pmos w=8u    l=0.13u ; twin of XMS1
XMS3  r_up  arm   vdd_lo vdd_lo sg13_lv_pmos w=0.3u  l=0.13u ; holds the reset while arm is low
XMS4  r_up  b_up  r_upy  vss    sg13_lv_nmos w=2u    l=0.13u ; fast end of reset: the cell re-arms sooner
XMS5  r_up  b_dn  r_upy  vss    sg13_lv_nmos w=2u    l=0.13u ; twin of XMS4
XMS6  r_upy arm   vss    vss    sg13_lv_nmos w=8u    l=0.13u ; shared leg, wide: the reset ends soon after b clears

* reset of the dn cell
XMS7  r_dnx b_dn  vdd_lo vdd_lo sg13_lv_pmos w=8u    l=0.13u ; twin of XMS1
XMS8  r_dn  b_up  r_dnx  vdd_lo sg13_lv_pmos w=8u    l=0.13u ; twin of XMS2
XMS9  r_dn  arm   vdd_lo vdd_lo sg13_lv_pmos w=0.3u  l=0.13u ; twin of XMS3
XMS10 r_dn  b_dn  r_dny  vss    sg13_lv_nmos w=2u    l=0.13u ; twin of XMS4
XMS11 r_dn  b_up  r_dny  vss    sg13_lv_nmos w=2u    l=0.13u ; twin of XMS5
XMS12 r_dny arm   vss    vss    sg13_lv_nmos w=8u    l=0.13u ; twin of XMS6

* reset clears b directly
* A cell whose clock has fallen is ready once r falls: it no longer waits
* for a to recharge after the reset, which kept reset plus recovery over
* 300 ps at slow.
XMR1  b_up  r_upn vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; clears b with the clock low or high
XMR2  r_upn r_up  vss    vss    sg13_lv_nmos w=2u    l=0.13u ; reset inverter
XMR3  r_upn r_up  vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; 2:1 of XMR2
XMR4  b_dn  r_dnn vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; twin of XMR1
XMR5  r_dnn r_dn  vss    vss    sg13_lv_nmos w=2u    l=0.13u ; twin of XMR2
XMR6  r_dnn r_dn  vdd_lo vdd_lo sg13_lv_pmos w=4u    l=0.13u ; twin of XMR3

* ==========================================================================
* Arm start rule
* ==========================================================================
* fbseen is a nand latch, cleared while arm is low and set by the first up.
* Both cells arm when arm rises, but the dn cell's stack has a foot that
* fbseen opens, so a ref edge before the first fb edge is not taken: the
* first comparison is tap 8 against the following tap 0. An armed dn cell
* fires as soon as the foot opens, so a ref that is still high then is taken
* at once; arming the dn cell by fbseen instead missed that edge, and the
* first up lasted a period. A line shorter than T/2 would break the rule.
XMF1  armb   arm     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; static: arm changes once
XMF2  armb   arm     vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMF1
XMF3  fbseen b_up    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; fbseen = nand(b_up, fbseenb)
XMF4  fbseen fbseenb vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; twin of XMF3
XMF5  fbseen b_up    fbx    vss    sg13_lv_nmos w=0.5u l=0.13u ; half of XMF6: off the timing path, the latch still holds
XMF6  fbx    fbseenb vss    vss    sg13_lv_nmos w=1u   l=0.13u ; with XMF5: the latch holds fbseen in lock
XMF7  fbseenb arm    vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; fbseenb = nand(arm, fbseen), off the timing path
XMF8  fbseenb fbseen vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; twin of XMF7
XMF9  fbseenb arm    fby    vss    sg13_lv_nmos w=0.3u l=0.13u ; minimum: off the timing path
XMF10 fby    fbseen  vss    vss    sg13_lv_nmos w=0.3u l=0.13u ; twin of XMF9

* b_dn load twin of the latch input, held in the latch's set state
XMF11 dum    b_dn    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; twin of XMF3
XMF12 dum    vss     vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; twin of XMF4
XMF13 dum    b_dn    dumx   vss    sg13_lv_nmos w=0.5u l=0.13u ; twin of XMF5
XMF14 dumx   vss     vss    vss    sg13_lv_nmos w=1u   l=0.13u ; twin of XMF6

* ==========================================================================
* Comparison window
* ==========================================================================
* win is sampled at wck, the first edge of a comparison delayed by the window,
* and holds until the next comparison's wck. It is valid from the end of the
* reset until the next edge. A comparison whose second edge never comes reads
* false, and arm low clears it.

* window clock: first = nand(b_up, b_dn), two half stacks with the inputs swapped
XMW1  first  b_up   vdd_lo vdd_lo sg13_lv_pmos w=0.4u l=0.13u ; small: light load on b_up
XMW2  first  b_dn   vdd_lo vdd_lo sg13_lv_pmos w=0.4u l=0.13u ; twin of XMW1
XMW3  first  b_up   firstx vss    sg13_lv_nmos w=0.3u l=0.13u ; small: light load on b_up
XMW4  firstx b_dn   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ; twin of XMW3
XMW5  first  b_dn   firsty vss    sg13_lv_nmos w=0.3u l=0.13u ; twin of XMW3
XMW6  firsty b_up   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ; twin of XMW4
XMW7  wd1    first  vss    vss    sg13_lv_nmos w=0.6u l=0.13u ; window delay
XMW8  wd1    first  vdd_lo vdd_lo sg13_lv_pmos w=1.2u l=0.13u ; window delay stage
XMW9  wck    wd1    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter: a light clock load
XMW10 wck    wd1    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMW9
XMW11 wckb   wck    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter for wckb
XMW12 wckb   wck    vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMW11

* window flop: bothn = nand(qi_up, qi_dn), low while up and dn are set
XMV1  bothn  qi_up  vdd_lo vdd_lo sg13_lv_pmos w=0.6u l=0.13u ; light load on the qi copies
XMV2  bothn  qi_dn  vdd_lo vdd_lo sg13_lv_pmos w=0.6u l=0.13u ; twin of XMV1
XMV3  bothn  qi_up  bothx  vss    sg13_lv_nmos w=0.6u l=0.13u ; light load on the qi copies
XMV4  bothx  qi_dn  vss    vss    sg13_lv_nmos w=0.6u l=0.13u ; twin of XMV3
XMV5  bothn  qi_dn  bothy  vss    sg13_lv_nmos w=0.6u l=0.13u ; twin of XMV3
XMV6  bothy  qi_up  vss    vss    sg13_lv_nmos w=0.6u l=0.13u ; twin of XMV4

* master, open while wck is low
XMM1  m1     wckb   bothn  vss    sg13_lv_nmos w=0.5u l=0.13u ; master pass gate, nmos half
XMM2  m1     wck    bothn  vdd_lo sg13_lv_pmos w=0.5u l=0.13u ; master pass gate, pmos half
XMM3  m2x    m1     vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; m2 = nor(m1, armb)
XMM4  m2     armb   m2x    vdd_lo sg13_lv_pmos w=1u   l=0.13u ; twin of XMM3
XMM5  m2     m1     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; parallel pull-down: half the series pmos
XMM6  m2     armb   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; twin of XMM5
XMM7  m3     m2     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ; weak keeper
XMM8  m3     m2     vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; weak keeper, pmos half
XMM9  m1     wck    m3     vss    sg13_lv_nmos w=0.3u l=0.13u ; keeper pass gate, weak as the keeper
XMM10 m1     wckb   m3     vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; keeper pass gate, pmos half

* slave, open while wck is high
XMN1  s1     wck    m2     vss    sg13_lv_nmos w=0.5u l=0.13u ; twin of XMM1
XMN2  s1     wckb   m2     vdd_lo sg13_lv_pmos w=0.5u l=0.13u ; twin of XMM2
XMN3  s2     s1     vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u ; s2 = nand(s1, arm)
XMN4  s2     arm    vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u ; twin of XMN3
XMN5  s2     s1     s2x    vss    sg13_lv_nmos w=1u   l=0.13u ; series pair, twice the pmos width
XMN6  s2x    arm    vss    vss    sg13_lv_nmos w=1u   l=0.13u ; twin of XMN5
XMN7  s3     s2     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ; weak keeper
XMN8  s3     s2     vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; twin of XMM8
XMN9  s1     wckb   s3     vss    sg13_lv_nmos w=0.3u l=0.13u ; twin of XMM9
XMN10 s1     wck    s3     vdd_lo sg13_lv_pmos w=0.3u l=0.13u ; twin of XMM10
XMN11 win    s2     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; drives one logic input
XMN12 win    s2     vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 of XMN11

* wire loads
XC1 b_up vss cparasitic c=1f ; cell to reset gates
XC2 b_dn vss cparasitic c=1f ; twin of XC1
XC3 r_up vss cparasitic c=1f ; reset gate to cell
XC4 r_dn vss cparasitic c=1f ; twin of XC3
XC5 up   vss cparasitic c=2f ; output stub
XC6 dn   vss cparasitic c=2f ; twin of XC5

.ends pfd
