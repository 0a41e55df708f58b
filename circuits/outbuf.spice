* ----------------------------------------------------------------------------
* outbuf.spice  CML output buffer into the sampler's 60 fF
* ----------------------------------------------------------------------------

.subckt outbuf inp inn outp outn vbn vdd vss

* input followers
* The followers keep the wide pair's base load off the combiner's 750 ohm
* output.
XFp vdd inp fp vss npn13G2 Nx=1 selft=0         ; one emitter at 300 uA: light load on the OR output
XFn vdd inn fn vss npn13G2 Nx=1 selft=0                ; twin of XFp
XSp fp vbn sp vss npn13G2 Nx=3 selft=0          ; three units: 300 uA slews the pair's base
XSn fn vbn sn vss npn13G2 Nx=3 selft=0                 ; twin of XSp
XRsp sp vss vss rppd w=3u l=7.5u        ; three-unit emitter resistor
XRsn sn vss vss rppd w=3u l=7.5u                       ; twin of XRsp
XCfp fp vss cparasitic c=3f             ; local wire
XCfn fn vss cparasitic c=3f                            ; twin of XCfp

* output pair
XQp outn fp tail vss npn13G2 Nx=3 selft=0       ; three emitters: 2.4 mA below high injection
XQn outp fn tail vss npn13G2 Nx=3 selft=0              ; twin of XQp
XTa tail vbn rta vss npn13G2 Nx=8 selft=0       ; three legs of eight units: 2.4 mA, the rest of the budget
XTb tail vbn rtb vss npn13G2 Nx=8 selft=0              ; twin of XTa
XTc tail vbn rtc vss npn13G2 Nx=8 selft=0              ; twin of XTa
XRTa rta vss vss rppd w=8u l=7.5u       ; eight-unit emitter resistor, one a leg
XRTb rtb vss vss rppd w=8u l=7.5u                      ; twin of XRTa
XRTc rtc vss vss rppd w=8u l=7.5u                      ; twin of XRTa
XRLp vdd outp vss rppd w=4u l=1.65u     ; 125 ohm: 300 mV swing, RC 20 ps with 60 fF between outputs
XRLn vdd outn vss rppd w=4u l=1.65u                    ; twin of XRLp

* output route
XCop outp vss cparasitic c=10f          ; run to the sampler
XCon outn vss cparasitic c=10f                         ; twin of XCop

.ends outbuf
