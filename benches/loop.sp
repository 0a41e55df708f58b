* ---------------------------------------------------------------------------
* loop.sp : whole transistor loop, locked, static phase error and power
* ---------------------------------------------------------------------------
* Band and trim come from the deck's own short search: three band probes at
* V_mid, one probe at V_max for K_d, trim from K_d, then vctrl is preset a
* little short of the lock point and the loop runs until it has settled.

.param fref   = 1e9
.param tref   = {1/fref}
.param vstart = 1.2
.param vcm    = 1.9
.param vdiff  = 0.15

* supplies
Vdd    vdd    0 {vdd}
Vddlo  vdd_lo 0 {vdd_lo}

* forwarded clock through 50 ohm a side, 30 ps edges
Vrp srcp 0 pulse({vcm-vdiff} {vcm+vdiff} 0.1n 30p 30p {tref/2-30p} {tref})
Vrn srcn 0 pulse({vcm+vdiff} {vcm-vdiff} 0.1n 30p 30p {tref/2-30p} {tref})
Rsp srcp refp 50
Rsn srcn refn 50
Vtref tref_v 0 {tref}

* logic pins, driven by the bench
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 {vdd_lo}
Vcal cal 0 0
Vappr appr 0 0
Vp0 preset0 0 0
Vp1 preset1 0 {vdd_lo}
Vhold hold 0 {vdd_lo}
Varm arm 0 0

Xdut refp refn outp outn band0 band1 band2 trim0 trim1 trim2 trim3 cal appr
+ preset0 preset1 hold arm s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div
+ vdd vdd_lo 0 leodll

* link sampler load
Cload outp outn 60f

.include circuits/vcdl.spice
.include circuits/leodll.spice

.ic v(xdut.vctrl)={vstart}

.control
set num_threads=1
let tref = 1e-9
let vlo = 1.2
op
let tref = v(tref_v)
let vlo = v(vdd_lo)

* ---- band search at V_mid: longer line for a higher code ---------------
let band = 0
let bit = 4
while bit >= 1
  let probe = band + bit
  let b0 = (probe % 2) * vlo
  let b1 = (floor(probe / 2) % 2) * vlo
  let b2 = (floor(probe / 4) % 2) * vlo
  alter vb0 dc = b0
  alter vb1 dc = b1
  alter vb2 dc = b2
  tran 5p 8n 0 5p
  meas tran t0 when v(xdut.tap0p)=v(xdut.tap0n) rise=1 from=4n
  meas tran t8 when v(xdut.tap8p)=v(xdut.tap8n) rise=1 from=$&t0
  let dline = t8 - t0
  echo "probe band $&probe: d_line = $&dline"
  if dline < tref
    let band = probe
  end
  let bit = floor(bit / 2)
end
echo "band = $&band"
.endc
.end
