* ---------------------------------------------------------------------------
* samp.spice : tap input buffers and CML thermometer sampler
* ---------------------------------------------------------------------------
* The latches take the clock one Vbe below the tap level. Each driver output
* reaches that level through a follower whose 200 fF base-emitter capacitor
* carries the edge, while its 12 uA leg only holds the DC level. The clock
* line is therefore a capacitive divider of the driver output, and a data
* driver loaded by the same network and an equal dummy fan-out has the same
* delay as the clock driver.
*
* samp_en gates vbs, the tail line of everything behind the input buffers.
* The input buffers and their converter stand-ins stay on vbn, so no tap and
* no buffer output sees its load change with samp_en.

* ============================================================================
* Input buffer, always on
* ============================================================================

.subckt samp_ibuf inp inn outp outn vbn vdd vss
XQa  outn inp e    vss npn13G2 Nx=1 selft=0   ; one emitter: the smallest load on the tap
XQb  outp inn e    vss npn13G2 Nx=1 selft=0   ; twin of XQa
XRa  vdd  outp vss rppd w=1u l=5.3u           ; 1.5 kohm: 0.3 V swing at 0.2 mA
XRb  vdd  outn vss rppd w=1u l=5.3u           ; twin of XRa
XQt  e    vbn  t   vss npn13G2 Nx=2 selft=0   ; two units: 0.2 mA, ten buffers in the 2 mA budget
XRt  t    vss  vss rppd w=2u l=7.5u           ; two-unit emitter resistor
XCwp outp vss cparasitic c=5f                 ; route to the converter or its dummy
XCwn outn vss cparasitic c=5f                 ; twin of XCwp
.ends samp_ibuf

* ============================================================================
* Converter input stand-in on buffers 1-7 and 9
* ============================================================================
* Followers at the phase path converter's input current (100 uA a side), so
* buffers 0 and 8 carry the same DC load as the others. The converter's shift
* network (120 fF to its pair gates) is not copied, so the edge loads of
* buffers 0 and 8 differ from the others'. The samp bench loads buffers 0 and
* 8 with the real converters, so its offset rows carry the difference.

.subckt samp_cin inp inn vbn vdd vss
XQp  vdd inp ep  vss npn13G2 Nx=1 selft=0     ; twin of XQ1 in c2c
XQn  vdd inn en  vss npn13G2 Nx=1 selft=0     ; twin of XQp
XQtp ep  vbn tp  vss npn13G2 Nx=1 selft=0     ; one unit leg: 100 uA, the converter's follower current
XRtp tp  vss vss rppd w=1u l=7.5u             ; unit emitter resistor
XQtn en  vbn tn  vss npn13G2 Nx=1 selft=0     ; twin of XQtp
XRtn tn  vss vss rppd w=1u l=7.5u             ; twin of XRtp
XCp  ep  vss cparasitic c=5f                  ; local wiring
XCn  en  vss cparasitic c=5f                  ; twin of XCp
.ends samp_cin

* ============================================================================
* Driver, equal on the clock and the nine data paths
* ============================================================================

.subckt samp_drv inp inn outp outn vbs vdd vss
XQa  outn inp e    vss npn13G2 Nx=1 selft=0   ; one emitter: light load on the buffer
XQb  outp inn e    vss npn13G2 Nx=1 selft=0   ; twin of XQa
XRa  vdd  outp vss rppd w=1u l=3.5u           ; 1 kohm: 0.3 V swing at 0.3 mA
XRb  vdd  outn vss rppd w=1u l=3.5u           ; twin of XRa
XQt  e    vbs  t   vss npn13G2 Nx=3 selft=0   ; three units: 0.3 mA
XRt  t    vss  vss rppd w=3u l=7.5u           ; three-unit emitter resistor
.ends samp_drv

* ============================================================================
* Level shift to the clock level, and the latch fan-out it drives
* ============================================================================

.subckt samp_shift inp inn outp outn vbs vdd vss
XQp  vdd  inp  outp vss npn13G2 Nx=1 selft=0  ; follower: sets the DC level only
XQn  vdd  inn  outn vss npn13G2 Nx=1 selft=0  ; twin of XQp
XCp  inp  outp cap_cmim w=11.4u l=11.4u       ; 200 fF: about 0.75 of the swing reaches the line
XCn  inn  outn cap_cmim w=11.4u l=11.4u       ; twin of XCp
XQtp outp vbs  tp   vss npn13G2 Nx=1 selft=0  ; ten unit lengths: about 12 uA
XRtp tp   vss  vss  rppd w=1u l=75u           ; ten unit lengths
XQtn outn vbs  tn   vss npn13G2 Nx=1 selft=0  ; twin of XQtp
XRtn tn   vss  vss  rppd w=1u l=75u           ; twin of XRtp
XCwp outp vss  cparasitic c=8f                ; clock line across nine slices
XCwn outn vss  cparasitic c=8f                ; twin of XCwp
.ends samp_shift

* The slaves take a slow clock from a plain follower. A slave clock that
* falls late is harmless because the slave's own output moves slowly.
.subckt samp_slow inp inn outp outn vbs vdd vss
XQp  vdd  inp  outp vss npn13G2 Nx=1 selft=0  ; follower: only its base loads the driver
XQn  vdd  inn  outn vss npn13G2 Nx=1 selft=0  ; twin of XQp
XQtp outp vbs  tp   vss npn13G2 Nx=1 selft=0  ; four unit lengths: about 30 uA
XRtp tp   vss  vss  rppd w=1u l=30u           ; four unit lengths
XQtn outn vbs  tn   vss npn13G2 Nx=1 selft=0  ; twin of XQtp
XRtn tn   vss  vss  rppd w=1u l=30u           ; twin of XRtp
XCwp outp vss  cparasitic c=8f                ; slave clock line across nine slices
XCwn outn vss  cparasitic c=8f                ; twin of XCwp
.ends samp_slow

* Stand-in for the clock pairs of nine latches on a data driver. The emitter
* resistor keeps the junctions forward biased, as on the clock line.
.subckt samp_fanout inp inn vdd vss
XQp  vdd inp e   vss npn13G2 Nx=9 selft=0     ; nine bases a side, as on a clock line
XQn  vdd inn e   vss npn13G2 Nx=9 selft=0     ; twin of XQp
XRe  e   vss vss rhigh w=0.5u l=100u          ; about 300 kohm: a few uA
.ends samp_fanout

* Stand-in for one pair of bases: a latch's data pair on the clock driver,
* the slave clock follower on a data driver
.subckt samp_dpair inp inn vdd vss
XQp  vdd inp e   vss npn13G2 Nx=1 selft=0     ; one base a side
XQn  vdd inn e   vss npn13G2 Nx=1 selft=0     ; twin of XQp
XRe  e   vss vss rhigh w=0.5u l=100u          ; as in the fan-out stand-in
.ends samp_dpair

* ============================================================================
* Latches
* ============================================================================
* The master tracks while tap 0 is low and holds from its rising edge. The
* slave passes the held bit while tap 0 is high and keeps it through the
* next track phase, so its output is static.

.subckt samp_master dp dn ckp ckn outp outn vbs vdd vss
XRa  vdd  outp vss rppd w=1u l=5.3u           ; 1.5 kohm: 0.3 V at 0.2 mA
XRb  vdd  outn vss rppd w=1u l=5.3u           ; twin of XRa
XQda outn dp   ea  vss npn13G2 Nx=1 selft=0   ; track pair, one emitter: light load on the driver
XQdb outp dn   ea  vss npn13G2 Nx=1 selft=0   ; twin of XQda
XQha outn outp eb  vss npn13G2 Nx=1 selft=0   ; hold pair, cross-coupled, sized as the track pair
XQhb outp outn eb  vss npn13G2 Nx=1 selft=0   ; twin of XQha
XQct ea   ckn  et  vss npn13G2 Nx=1 selft=0   ; clock low: track; one emitter keeps the fan-out small
XQch eb   ckp  et  vss npn13G2 Nx=1 selft=0   ; clock high: hold
XQt  et   vbs  t   vss npn13G2 Nx=2 selft=0   ; two units: 0.2 mA
XRt  t    vss  vss rppd w=2u l=7.5u           ; two-unit emitter resistor
XCwp outp vss  cparasitic c=3f                ; to the slave
XCwn outn vss  cparasitic c=3f                ; twin of XCwp
.ends samp_master

.subckt samp_slave dp dn ckp ckn outp outn vbs vdd vss
XRa  vdd  outp vss rppd w=1u l=42u            ; 12 kohm: 0.3 V at 25 uA
XRb  vdd  outn vss rppd w=1u l=42u            ; twin of XRa
XQda outn dp   ea  vss npn13G2 Nx=1 selft=0   ; track pair, one emitter
XQdb outp dn   ea  vss npn13G2 Nx=1 selft=0   ; twin of XQda
XQha outn outp eb  vss npn13G2 Nx=1 selft=0   ; hold pair, cross-coupled
XQhb outp outn eb  vss npn13G2 Nx=1 selft=0   ; twin of XQha
XQct ea   ckp  et  vss npn13G2 Nx=1 selft=0   ; clock high: track; one emitter
XQch eb   ckn  et  vss npn13G2 Nx=1 selft=0   ; clock low: hold
XQt  et   vbs  t   vss npn13G2 Nx=1 selft=0   ; five unit lengths: about 25 uA, speed is not needed
XRt  t    vss  vss rppd w=1u l=37.5u          ; five unit lengths
.ends samp_slave

* ============================================================================
* Static converter to vdd_lo
* ============================================================================
* Dividers bring the slave outputs down to about 0.75 V for a 1.2 V pair.
* With samp_en low the pair has no tail and the pmos mirror pulls z high, so
* s reads 0.

.subckt samp_conv inp inn s samp_en vdd_lo vss
XRpt inp  gp   vss rhigh w=0.5u l=85u         ; top of a 2.1:1 divider, about 6 uA
XRpb gp   vss  vss rhigh w=0.5u l=40u         ; bottom: gp near 0.75 V
XRnt inn  gn   vss rhigh w=0.5u l=85u         ; twin of XRpt
XRnb gn   vss  vss rhigh w=0.5u l=40u         ; twin of XRpb
XMa  z    gp   c    vss sg13_lv_nmos w=1u l=0.5u ; long channel: matched pair, speed is not needed
XMb  y    gn   c    vss sg13_lv_nmos w=1u l=0.5u ; twin of XMa
XMt  c    samp_en vss vss sg13_lv_nmos w=0.5u l=4u   ; long: a few uA, off with samp_en low
XMpy y    y    vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.5u ; mirror diode
XMpz z    y    vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.5u ; twin of XMpy
XMin s    z    vss  vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter: one logic input
XMip s    z    vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ; 2:1 for a mid-rail trip
.ends samp_conv

* ============================================================================
* One data slice: driver, clock load stand-ins, master, slave, converter
* ============================================================================

.subckt samp_slice tapp tapn ckp ckn slp sln s samp_en vbs vdd vdd_lo vss
Xdrv tapp tapn dp dn vbs vdd vss samp_drv
Xsh  dp dn fp fn vbs vdd vss samp_shift
Xfo  fp fn vdd vss samp_fanout
Xsl  dp dn vdd vss samp_dpair
Xm   dp dn ckp ckn mp mn vbs vdd vss samp_master
Xs   mp mn slp sln sp sn vbs vdd vss samp_slave
Xc   sp sn s samp_en vdd_lo vss samp_conv
.ends samp_slice

* ============================================================================
* Sampler
* ============================================================================

.subckt samp tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ samp_en b0p b0n b8p b8n s1 s2 s3 s4 s5 s6 s7 s8 s9 vbn vdd vdd_lo vss

* tail line gate
XMi  enb  samp_en vss    vss    sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter for enb
XMip enb  samp_en vdd_lo vdd_lo sg13_lv_pmos w=1u   l=0.13u ; 2:1 for a mid-rail trip
XMg  vbs  enb     vbn    vdd_lo sg13_lv_pmos w=20u  l=0.13u   ; base currents only: well under 1 mV drop
XMz  vbs  enb     vss    vss    sg13_lv_nmos w=1u   l=0.13u   ; holds the tails off

* input buffers
Xb0 tap0p tap0n b0p b0n vbn vdd vss samp_ibuf
Xb1 tap1p tap1n b1p b1n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb2 tap2p tap2n b2p b2n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb3 tap3p tap3n b3p b3n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb4 tap4p tap4n b4p b4n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb5 tap5p tap5n b5p b5n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb6 tap6p tap6n b6p b6n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb7 tap7p tap7n b7p b7n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb8 tap8p tap8n b8p b8n vbn vdd vss samp_ibuf          ; twin of Xb0
Xb9 tap9p tap9n b9p b9n vbn vdd vss samp_ibuf          ; twin of Xb0

* converter stand-ins; buffers 0 and 8 drive the real converters outside
Xd1 b1p b1n vbn vdd vss samp_cin
Xd2 b2p b2n vbn vdd vss samp_cin                       ; twin of Xd1
Xd3 b3p b3n vbn vdd vss samp_cin                       ; twin of Xd1
Xd4 b4p b4n vbn vdd vss samp_cin                       ; twin of Xd1
Xd5 b5p b5n vbn vdd vss samp_cin                       ; twin of Xd1
Xd6 b6p b6n vbn vdd vss samp_cin                       ; twin of Xd1
Xd7 b7p b7n vbn vdd vss samp_cin                       ; twin of Xd1
Xd9 b9p b9n vbn vdd vss samp_cin                       ; twin of Xd1

* clock path
Xck  b0p b0n kp kn vbs vdd vss samp_drv
Xcdp kp kn vdd vss samp_dpair
Xcsh kp kn ckp ckn vbs vdd vss samp_shift
Xcsl kp kn slp sln vbs vdd vss samp_slow

* data slices
Xs1 b1p b1n ckp ckn slp sln s1 samp_en vbs vdd vdd_lo vss samp_slice
Xs2 b2p b2n ckp ckn slp sln s2 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs3 b3p b3n ckp ckn slp sln s3 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs4 b4p b4n ckp ckn slp sln s4 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs5 b5p b5n ckp ckn slp sln s5 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs6 b6p b6n ckp ckn slp sln s6 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs7 b7p b7n ckp ckn slp sln s7 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs8 b8p b8n ckp ckn slp sln s8 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1
Xs9 b9p b9n ckp ckn slp sln s9 samp_en vbs vdd vdd_lo vss samp_slice ; twin of Xs1

.ends samp
