* ---------------------------------------------------------------------------
* loop.sp : whole transistor loop, static phase error and power
* ---------------------------------------------------------------------------
* Signoff supplies fref, vdd and vdd_lo. The line starts preset at V_mid with
* the pump held; preset and hold release at trel and arm rises 1 ns later.
* Band 3 and trim 8 are fixed: the deck's own band search is not built yet.
* spe_ps comes from benches/measure.py on loop.data (taps 0 and 8, whole run);
* power_mw is the mean from both supplies over the settled window.
*
* Start: the whole loop's DC operating point does not converge at tt, so the
* supplies, logic pins and clock common mode ramp up from 0 in 2 ns. The
* operating point at zero supply is trivial; the bias block's nodes start
* from its own tt operating point (.ic below). Open: in a 24 ns run at tt the
* bandgap still fell (vbg 0.54 V, vbn 0.70 V at 24 ns) and the line stopped.
* The band search is not built yet.

.param tref   = {1/fref}
.param trel   = 10n
.param vstart = 1.2
.param vcm    = 1.9
.param vdiff  = 0.15

* supplies, 2 ns ramp from zero
Vdd    vdd    0 pwl(0 0 2n {vdd})
Vddlo  vdd_lo 0 pwl(0 0 2n {vdd_lo})

* forwarded clock through 50 ohm a side, 30 ps edges, common mode ramped
Vcmp srcp cmp pwl(0 0 2n {vcm})
Vrp  cmp  0   pulse({-vdiff} {vdiff} 0.1n 30p 30p {tref/2-30p} {tref})
Vcmn srcn cmn pwl(0 0 2n {vcm})
Vrn  cmn  0   pulse({vdiff} {-vdiff} 0.1n 30p 30p {tref/2-30p} {tref})
Rsp srcp refp 50
Rsn srcn refn 50

* band 3, trim 8
Vb0 band0 0 pwl(0 0 2n {vdd_lo})
Vb1 band1 0 pwl(0 0 2n {vdd_lo})
Vb2 band2 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 pwl(0 0 2n {vdd_lo})
Vcal cal 0 0
Vappr appr 0 0

* preset V_mid and hold until trel, arm 1 ns later
Vp0 preset0 0 0
Vp1 preset1 0 pwl(0 0 2n {vdd_lo} {trel} {vdd_lo} {trel+50p} 0)
Vhold hold 0 pwl(0 0 2n {vdd_lo} {trel} {vdd_lo} {trel+50p} 0)
Varm arm 0 pwl(0 0 {trel+1n} 0 {trel+1n+50p} {vdd_lo})

Xdut refp refn outp outn band0 band1 band2 trim0 trim1 trim2 trim3 cal appr
+ preset0 preset1 hold arm s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div
+ vdd vdd_lo 0 leodll

* link sampler load
Cload outp outn 60f

.include circuits/vcdl.spice
.include circuits/leodll.spice

* start state: bias block's own tt operating point, line at V_mid
* (nodes between two rppd only are left out: KLU rejects them)
.ic v(xdut.vctrl)={vstart}
.ic v(xdut.vbn)=0.9917 v(xdut.vmid)=1.2011
.ic v(xdut.vpre_max)=1.6019 v(xdut.vpre_min)=0.7995
.ic v(xdut.xbias.a1)=0.9226 v(xdut.xbias.a2)=1.7627
.ic v(xdut.xbias.ca)=1.2453 v(xdut.xbias.cb)=1.2383
.ic v(xdut.xbias.cr)=0.9953 v(xdut.xbias.e1)=0.4012
.ic v(xdut.xbias.ee)=0.3458 v(xdut.xbias.n1)=0.9300
.ic v(xdut.xbias.nb)=0.9305 v(xdut.xbias.pb)=1.2346
.ic v(xdut.xbias.re)=0.2005 v(xdut.xbias.su)=0.0091
.ic v(xdut.xbias.ta)=1.4415 v(xdut.xbias.vbg)=1.0741
.ic v(xdut.xbias.vrf)=0.2006 v(xdut.xbias.vtop)=1.6026

.control
set num_threads=1
let tset = 100e-9
let tstop = 150e-9
tran 5p 150n 0 5p

* taps 0 and 8 for measure.py
set wr_singlescale
set wr_vecnames
wrdata loop.data v(xdut.tap0p) v(xdut.tap0n) v(xdut.tap8p) v(xdut.tap8n)

* power over the settled window
meas tran ivdd avg i(vdd) from=$&tset to=$&tstop
meas tran ivddlo avg i(vddlo) from=$&tset to=$&tstop
meas tran vdd_v avg v(vdd) from=$&tset to=$&tstop
meas tran vddlo_v avg v(vdd_lo) from=$&tset to=$&tstop
let power_mw = -1e3 * (ivdd * vdd_v + ivddlo * vddlo_v)

* power counts only from a running loop: 32 tap 8 edges and vbn in range
let d8 = v(xdut.tap8p) - v(xdut.tap8n)
let t32 = 0
meas tran t32 when d8=0 rise=32 from=$&tset
meas tran vbn_avg avg v(xdut.vbn) from=$&tset to=$&tstop
if t32 < tset
  let power_mw = 1e6
end
if vbn_avg < 0.85
  let power_mw = 1e6
end
if power_mw < 1
  let power_mw = 1e6
end
echo "power_mw = $&power_mw"
echo "vbn_v = $&vbn_avg"

* vctrl at the end, in range
meas tran vctrl_end avg v(xdut.vctrl) from=$&tset to=$&tstop
echo "vctrl_end = $&vctrl_end"
.endc
.end
