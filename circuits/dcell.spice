* ---------------------------------------------------------------------------
* dcell.spice : CML interpolating delay cell with cap bands
* ---------------------------------------------------------------------------
* The steering pair is MOS because vcp and vcn may carry no DC current.
* Both gates are lifted by matched pmos followers, since an hv nmos whose
* source sits at the tail node (about 0.9 V, body at vss) needs about 2.1 V on
* its gate. The followers track each other, so only vcp - vcn steers.

.subckt dcell inp inn outp outn vcp vcn band0 band1 band2 vbn vdd vss

* pre-buffer, slow path, 0.3 mA
XQPa pren inp ep vss npn13G2 Nx=1 selft=0        ; one emitter: 0.15 mA each at balance
XQPb prep inn ep vss npn13G2 Nx=1 selft=0              ; twin of XQPa
XRPp vdd prep vss rppd w=2u l=7.4u       ; 1 kohm: 0.3 V swing at 0.3 mA
XRPn vdd pren vss rppd w=2u l=7.4u                     ; twin of XRPp
XQPt ep vbn etp vss npn13G2 Nx=3 selft=0         ; three units: 0.3 mA tail
XRPt etp vss vss rppd w=3u l=7.5u        ; unit emitter resistor, three wide
XCPp prep vss cap_cmim w=7.4u l=7.4u     ; 83 fF: slow path lag, fine ratio about 1.55
XCPn pren vss cap_cmim w=7.4u l=7.4u                   ; twin of XCPp
XCQ0p prep cq0p cap_cmim w=2.3u l=2.3u   ; 8 fF: lag grows with the band, ratio held
XCQ0n pren cq0n cap_cmim w=2.3u l=2.3u                 ; twin of XCQ0p
XCQ1p prep cq1p cap_cmim w=3.3u l=3.3u   ; 17 fF
XCQ1n pren cq1n cap_cmim w=3.3u l=3.3u                 ; twin of XCQ1p
XCQ2p prep cq2p cap_cmim w=4.66u l=4.66u ; 33 fF
XCQ2n pren cq2n cap_cmim w=4.66u l=4.66u               ; twin of XCQ2p
XSQ0p cq0p band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; on-resistance x cap under 10 ps
XSQ0n cq0n band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twin of XSQ0p
XSQ1p cq1p band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 700 ohm: 12 ps with its 17 fF
XSQ1n cq1n band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twin of XSQ1p
XSQ2p cq2p band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; twice as wide for the 4x cap
XSQ2n cq2n band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twin of XSQ2p

* output loads
XRLp vdd outp vss rppd w=4u l=5.5u       ; 375 ohm: 0.3 V swing at 0.8 mA
XRLn vdd outn vss rppd w=4u l=5.5u                     ; twin of XRLp

* fast pair
XQFa outn inp ef vss npn13G2 Nx=1 selft=0        ; one emitter: small collector cap, speed is not needed
XQFb outp inn ef vss npn13G2 Nx=1 selft=0              ; twin of XQFa

* slow pair
XQSa outn prep es vss npn13G2 Nx=1 selft=0       ; same device as the fast pair: equal output load
XQSb outp pren es vss npn13G2 Nx=1 selft=0             ; twin of XQSa

* steering pair and tail, 0.8 mA
XMF ef gmid sf vss sg13_hv_nmos w=40u l=0.45u ng=8   ; wide: about 1.05 V gate-source at 0.4 mA
XMS es gctl ss vss sg13_hv_nmos w=40u l=0.45u ng=8     ; twin of XMF
XRSf sf tail vss rppd w=4u l=2u          ; 150 ohm: linearises the steering curve
XRSs ss tail vss rppd w=4u l=2u                        ; twin of XRSf
XRKf ef vss vss rhigh w=0.5u l=30u       ; 80 kohm: 20 uA keeps a starved pair out of cutoff
XRKs es vss vss rhigh w=0.5u l=30u                     ; twin of XRKf
XQT tail vbn et vss npn13G2 Nx=8 selft=0         ; eight units: 0.8 mA tail
XRT et vss vss rppd w=8u l=7.5u          ; unit emitter resistor, eight wide

* gate level shift
XQR pref vbn er vss npn13G2 Nx=1 selft=0         ; follower bias from vbn: referred to vss
XRR er vss vss rppd w=1u l=37.5u         ; five unit lengths: about 25 uA
XMPr pref pref vdd vdd sg13_hv_pmos w=2u l=1u        ; mirror diode
XMPc gctl pref vdd vdd sg13_hv_pmos w=2u l=1u        ; follower load, vcp side
XMPm gmid pref vdd vdd sg13_hv_pmos w=2u l=1u        ; follower load, vcn side
XMLc vss vcp gctl gctl sg13_hv_pmos w=4u l=0.45u   ; follower: vcp + 0.9 V, gate only
XMLm vss vcn gmid gmid sg13_hv_pmos w=4u l=0.45u    ; matched follower on vcn

* fixed load, band 0 delay
XCOp outp vss cap_cmim w=11.8u l=11.8u   ; 210 fF: band 0 tap step about 85 ps
XCOn outn vss cap_cmim w=11.8u l=11.8u                 ; twin of XCOp

* band loads, binary
* An off switch leaves its drain near vss with about 0.3 V of coupled swing,
* well inside the 1.2 V device's rating.
XCB0p outp cb0p cap_cmim w=4.9u l=4.9u   ; 36 fF: LSB, about 8 ps a step
XCB0n outn cb0n cap_cmim w=4.9u l=4.9u                 ; twin of XCB0p
XCB1p outp cb1p cap_cmim w=6.9u l=6.9u   ; 71 fF
XCB1n outn cb1n cap_cmim w=6.9u l=6.9u                 ; twin of XCB1p
XCB2p outp cb2p cap_cmim w=9.8u l=9.8u   ; 144 fF
XCB2n outn cb2n cap_cmim w=9.8u l=9.8u                 ; twin of XCB2p
XSB0p cb0p band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; about 350 ohm: 13 ps with its cap
XSB0n cb0n band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twin of XSB0p
XSB1p cb1p band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; width scales with the cap
XSB1n cb1n band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; twin of XSB1p
XSB2p cb2p band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; width scales with the 4x cap
XSB2n cb2n band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twin of XSB2p

.ends dcell
