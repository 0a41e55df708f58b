sampload bench: line delay and sampler current with samp_en high and low
* ---------------------------------------------------------------------------
* sampload.sp : tap loads of the sampler against samp_en
* ---------------------------------------------------------------------------

.param fref = 1e9
.param sen = 1
.include benches/refclk.inc
.include circuits/vcdl.spice

* The DC point with samp_en low was found or lost at slow devices and -40 C
* with unrelated changes (a 1.6 % change of one bias resistor lost it).
* KLU, 1 Tohm shunts and a gmin of 1e-11 find it there again.
.option klu rshunt=1e12 gmin=1e-11

.csparam tref = {1/fref}
.csparam tstep = {1/fref/200}
* The run ends 0.4 ns after tap 8's second rising edge at slow (2.80 ns).
.csparam tstop = {ref_td+3.0/fref}

* supplies: the sampler alone on vdds
Vdd  vdd    0 dc {vdd}
Vdds vdds   0 dc {vdd}
Vlo  vdd_lo 0 dc {vdd_lo}
Ven  samp_en 0 dc {sen*vdd_lo}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* controls: vc = 0, band 3
Vvcp vcp 0 dc 1.2
Vvcn vcn 0 dc 1.2
Vb0 band0 0 dc {vdd_lo}
Vb1 band1 0 dc {vdd_lo}
Vb2 band2 0 dc 0

* ============================================================================
* Line and its tap loads
* ============================================================================

Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd 0 vcdl

Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

Xs tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ samp_en b0p b0n b8p b8n s1 s2 s3 s4 s5 s6 s7 s8 s9 vbn vdds vdd_lo 0 samp

Xc0 b0p b0n c0 vbn vdd vdd_lo 0 c2c
Xc8 b8p b8n c8 vbn vdd vdd_lo 0 c2c
XWc0 c0 0 cparasitic c=8f
XWc8 c8 0 cparasitic c=8f

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap8p) v(tap8n) vdds#branch

* The second rising edge of each tap: the line starts from its DC point,
* so every tap has seen the same edges.
let dline = vector(2)
let idd = vector(2)
let bad = 0
let k = 0
while k < 2
  let en = 1 - k
  alterparam sen = $&en
  reset
  tran $&tstep $&tstop 0 $&tstep
  let d0 = v(tap0p) - v(tap0n)
  let d8 = v(tap8p) - v(tap8n)
  let t0m = -1
  let t8m = -1
  meas tran t0m when d0=0 rise=2
  let t0 = t0m
  meas tran t8m when d8=0 rise=2
  let t8 = t8m
  if t0 le 0
    let bad = 1
  end
  if t8 le t0
    let bad = 1
  end
  let tend = t0 + tref
  let iavg = 1
  meas tran iavg avg i(vdds) from=$&t0 to=$&tend
  if iavg ge 0
    let bad = 1
  end
  let dline[k] = (t8 - t0)*1e12
  let idd[k] = -iavg*1e3
  let k = k + 1
end
* A failed measure keeps its last value, so a run that lost an edge or its
* current prints figures that fail every row.
let samp_load_ps = dline[0] - dline[1]
let dline_on_ps = dline[0]
let dline_off_ps = dline[1]
let idd_ma_on = idd[0]
let idd_ma_off = idd[1]
let idd_ma_extra = idd[0] - idd[1]
if bad eq 1
  let samp_load_ps = 1000
  let idd_ma_off = 1000
  let idd_ma_extra = 1000
end
echo "samp_load_ps = $&samp_load_ps"
echo "dline_on_ps = $&dline_on_ps"
echo "dline_off_ps = $&dline_off_ps"
echo "idd_ma_on = $&idd_ma_on"
echo "idd_ma_off = $&idd_ma_off"
echo "idd_ma_extra = $&idd_ma_extra"
.endc
.end
