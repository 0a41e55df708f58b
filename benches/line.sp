line bench: tuning curves, range and band overlap of the delay line
* ---------------------------------------------------------------------------
* line.sp : delay line tuning curves, range, band overlap
* ---------------------------------------------------------------------------

.param fref = 750e6
.param tref = {1/fref}
.include benches/refclk.inc
.include circuits/vcdl.spice

* The line is driven at 750 MHz, the lowest reference: only a 750 MHz
* reference ever uses a line longer than 1 ns, and the slow corner's upper
* bands can't settle a 0.5 ns half period.
*
* One transient walks through every point. Each point owns four reference
* cycles: its falling reference edge is measured from tap 0 to tap 8, then
* band and control move to the next point, which settles for about 2.8 ns
* before its own edge (with 1.7 ns the control followers left up to 6 ps).
* A fresh operating point for every point cost about 10 s each at tt, more
* than the point's own transient.

* KLU is used because at -40 C Sparse orders the matrix with nearly four
* times the fill-in, and the run takes twice as long.
.options klu

* At most 10 ps a step: at 26.7 ps, and at 15 ps later in the run, trap
* stalls at the fast corner, 125 C ("timestep too small", named at the
* receiver's input npn), once the real combiner loads the taps.
.csparam tstep = {min(tref/50, 10p)}
.csparam tref_s = {tref}
.csparam ref_td_s = {ref_td}
.csparam vlogic = {vdd_lo}

* supplies: the line alone on vddl
Vdd  vdd  0 dc {vdd}
Vddl vddl 0 dc {vdd}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* controls, swept by PWL from the .control section
Vvcp vcp   0 dc 1.2 pwl(0 1.2)
Vvcn vcn   0 dc 1.2 pwl(0 1.2)
Vb0  band0 0 dc 0   pwl(0 0)
Vb1  band1 0 dc 0   pwl(0 0)
Vb2  band2 0 dc 0   pwl(0 0)

* line
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vddl 0 vcdl

* ============================================================================
* Tap loads
* ============================================================================
* The combiner, the output buffer and the sampler's input side are the real
* ones, as in the comb bench.

Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

.include benches/taploads.inc
Vlo  vdd_lo 0 dc {vdd_lo}
Xtl tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo 0 taploads

.control
set num_threads=1
save v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n)
+ v(tap4p) v(tap4n) v(tap5p) v(tap5n) v(tap6p) v(tap6n) v(tap7p) v(tap7n)
+ v(tap8p) v(tap8n) v(vcp) v(vcn) vvcp#branch vvcn#branch vddl#branch

* ---- points: every band at both ends and the middle, band 3 near vc = 0 ----
* Bands alternate the direction of their sweep, so a band change never moves
* vc, and vc moves at most 0.4 V between points.
setplot const
let npoint = 26
let pband = vector(npoint)
let pvc = vector(npoint)
let p = 0
let code = 0
while code < 8
  let dir = 1 - 2*(code % 2)
  let j = 0
  while j < 3
    let pband[p] = code
    let pvc[p] = dir*0.4*(j - 1)
    let p = p + 1
    if code = 3 & j < 2
      let pband[p] = code
      let pvc[p] = 0.05 - 0.1*j
      let p = p + 1
    end
    let j = j + 1
  end
  let code = code + 1
end
let bad = 0

* ---- DC: current into vcp and vcn at vc = +0.4 V, supply current ----
alter vvcp dc = 1.4
alter vvcn dc = 1.0
op
let vcerr = abs(v(vcp) - 1.4) + abs(v(vcn) - 1.0)
set vcerr = "$&vcerr"
let ip = abs(i(vvcp))*1e9
let in = abs(i(vvcn))*1e9
let idd = -i(vddl)*1e3
set ip = "$&ip"
set in = "$&in"
set idd = "$&idd"
setplot const
destroy all
let ivc = $ip
if $in > ivc
  let ivc = $in
end
let idd_ma = $idd
if $vcerr > 1m
  echo "line: the DC point did not take vc = +0.4 V"
  let bad = bad + 1
end

* ---- schedule: edge of point p at tedge[p], next point from tswitch[p] ----
let tslot = 4*tref_s
let tedge = vector(npoint)
let tswitch = vector(npoint)
let tedge = ref_td_s + 0.5*tref_s + tslot*tedge
let tswitch = tedge + 2.5n
let tstop = tedge[npoint-1] + 2.5n
let nw = 2*npoint
let wvcp = vector(2*nw)
let wvcn = vector(2*nw)
let wb0 = vector(2*nw)
let wb1 = vector(2*nw)
let wb2 = vector(2*nw)
let p = 0
while p < npoint
  let code = pband[p]
  let k = 4*p
  if p > 0
    let wvcp[k] = tswitch[p-1] + 50p
    let wvcn[k] = tswitch[p-1] + 50p
    let wb0[k] = tswitch[p-1] + 50p
    let wb1[k] = tswitch[p-1] + 50p
    let wb2[k] = tswitch[p-1] + 50p
  end
  let wvcp[k+2] = tswitch[p]
  let wvcn[k+2] = tswitch[p]
  let wb0[k+2] = tswitch[p]
  let wb1[k+2] = tswitch[p]
  let wb2[k+2] = tswitch[p]
  let wvcp[k+1] = 1.2 + pvc[p]/2
  let wvcp[k+3] = 1.2 + pvc[p]/2
  let wvcn[k+1] = 1.2 - pvc[p]/2
  let wvcn[k+3] = 1.2 - pvc[p]/2
  let wb0[k+1] = (code % 2)*vlogic
  let wb0[k+3] = (code % 2)*vlogic
  let wb1[k+1] = (floor(code/2) % 2)*vlogic
  let wb1[k+3] = (floor(code/2) % 2)*vlogic
  let wb2[k+1] = (floor(code/4) % 2)*vlogic
  let wb2[k+3] = (floor(code/4) % 2)*vlogic
  let p = p + 1
end
alter @vvcp[pwl] = [ $&wvcp ]
alter @vvcn[pwl] = [ $&wvcn ]
alter @vb0[pwl] = [ $&wb0 ]
alter @vb1[pwl] = [ $&wb1 ]
alter @vb2[pwl] = [ $&wb2 ]

* ---- transient: first falling reference edge of each slot, tap 0 to tap 8 ----
tran $&tstep $&tstop 0 $&tstep
let ivc0 = abs(vvcp#branch[0])*1e9
let ivc1 = abs(vvcn#branch[0])*1e9
let vcp0 = v(vcp)
if abs(vcp0[0] - 1.0) > 1m
  echo "line: the transient did not start at vc = -0.4 V"
  let bad = bad + 1
end
let d0 = v(tap0p) - v(tap0n)
let d1 = v(tap1p) - v(tap1n)
let d2 = v(tap2p) - v(tap2n)
let d3 = v(tap3p) - v(tap3n)
let d4 = v(tap4p) - v(tap4n)
let d5 = v(tap5p) - v(tap5n)
let d6 = v(tap6p) - v(tap6n)
let d7 = v(tap7p) - v(tap7n)
let d8 = v(tap8p) - v(tap8n)
* Each tap's crossing is searched from the one before, so a missing edge
* leaves a -1 that the checks below catch.
let dline = vector(npoint)
let p = 0
while p < npoint
  let tfrom = tedge[p] - 0.25*tref_s
  let tlate = tedge[p] + 0.5*tref_s
  let tlast = tswitch[p]
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  let t7 = -1
  let t8 = -1
  meas tran t0 when d0=0 fall=1 from=$&tfrom
  meas tran t1 when d1=0 fall=1 from=$&t0
  meas tran t2 when d2=0 fall=1 from=$&t1
  meas tran t3 when d3=0 fall=1 from=$&t2
  meas tran t4 when d4=0 fall=1 from=$&t3
  meas tran t5 when d5=0 fall=1 from=$&t4
  meas tran t6 when d6=0 fall=1 from=$&t5
  meas tran t7 when d7=0 fall=1 from=$&t6
  meas tran t8 when d8=0 fall=1 from=$&t7
  let steps = vector(8)
  let steps[0] = t1 - t0
  let steps[1] = t2 - t1
  let steps[2] = t3 - t2
  let steps[3] = t4 - t3
  let steps[4] = t5 - t4
  let steps[5] = t6 - t5
  let steps[6] = t7 - t6
  let steps[7] = t8 - t7
  let dline[p] = t8 - t0
  if t0 < tfrom | t0 > tlate | t8 > tlast | vecmin(steps) < 40p | vecmax(steps) > 400p
    let bad = bad + 1
    let dline[p] = -1
    let code = pband[p]
    echo "line: point $&p (band $&code) lost an edge"
  end
  let p = p + 1
end
if ivc0 > ivc
  let ivc = ivc0
end
if ivc1 > ivc
  let ivc = ivc1
end
let i_vc_na = ivc
* ---- figures ----
let dmin = vector(8)
let dmid = vector(8)
let dmax = vector(8)
let dkd = vector(2)
let p = 0
while p < npoint
  let code = pband[p]
  let vc = pvc[p]
  if vc < -0.3
    let dmin[code] = dline[p]
  end
  if abs(vc) < 0.01
    let dmid[code] = dline[p]
  end
  if vc > 0.3
    let dmax[code] = dline[p]
  end
  if vc < -0.01 & vc > -0.1
    let dkd[0] = dline[p]
  end
  if vc > 0.01 & vc < 0.1
    let dkd[1] = dline[p]
  end
  let p = p + 1
end
let fmin = 4/dmax/1e9
let fmax = 4/dmin/1e9
let f_lo_ghz = fmin[7]
let f_hi_ghz = fmax[0]
let ovl = vector(7)
let pair = 0
while pair < 7
  let hi_a = fmax[pair]
  let hi_b = fmax[pair+1]
  let lo_a = fmin[pair]
  let lo_b = fmin[pair+1]
  let hi = (hi_a + hi_b - abs(hi_a - hi_b))/2
  let lo = (lo_a + lo_b + abs(lo_a - lo_b))/2
  let wa = hi_a - lo_a
  let wb = hi_b - lo_b
  let wn = (wa + wb - abs(wa - wb))/2
  let ovl[pair] = (hi - lo)/wn*100
  let pair = pair + 1
end
let overlap_pct = vecmin(ovl)
let kd3_ns_per_v = (dkd[1] - dkd[0])/0.1*1e9
if vecmin(dmax - dmin) <= 0
  let bad = bad + 1
end
if kd3_ns_per_v < 0.01
  let bad = bad + 1
end
if bad > 0
  echo "line: $&bad points out of range; figures forced to fail"
  let f_lo_ghz = 99
  let f_hi_ghz = 0
  let overlap_pct = -100
  let kd3_ns_per_v = -1
end

* tuning curve, every band
let dn = dmin[0]*1e9
let dm = dmid[0]*1e9
let dx = dmax[0]*1e9
echo "d_min_b0_ns = $&dn"
echo "d_mid_b0_ns = $&dm"
echo "d_max_b0_ns = $&dx"
let dn = dmin[1]*1e9
let dm = dmid[1]*1e9
let dx = dmax[1]*1e9
echo "d_min_b1_ns = $&dn"
echo "d_mid_b1_ns = $&dm"
echo "d_max_b1_ns = $&dx"
let dn = dmin[2]*1e9
let dm = dmid[2]*1e9
let dx = dmax[2]*1e9
echo "d_min_b2_ns = $&dn"
echo "d_mid_b2_ns = $&dm"
echo "d_max_b2_ns = $&dx"
let dn = dmin[3]*1e9
let dm = dmid[3]*1e9
let dx = dmax[3]*1e9
echo "d_min_b3_ns = $&dn"
echo "d_mid_b3_ns = $&dm"
echo "d_max_b3_ns = $&dx"
let dn = dmin[4]*1e9
let dm = dmid[4]*1e9
let dx = dmax[4]*1e9
echo "d_min_b4_ns = $&dn"
echo "d_mid_b4_ns = $&dm"
echo "d_max_b4_ns = $&dx"
let dn = dmin[5]*1e9
let dm = dmid[5]*1e9
let dx = dmax[5]*1e9
echo "d_min_b5_ns = $&dn"
echo "d_mid_b5_ns = $&dm"
echo "d_max_b5_ns = $&dx"
let dn = dmin[6]*1e9
let dm = dmid[6]*1e9
let dx = dmax[6]*1e9
echo "d_min_b6_ns = $&dn"
echo "d_mid_b6_ns = $&dm"
echo "d_max_b6_ns = $&dx"
let dn = dmin[7]*1e9
let dm = dmid[7]*1e9
let dx = dmax[7]*1e9
echo "d_min_b7_ns = $&dn"
echo "d_mid_b7_ns = $&dm"
echo "d_max_b7_ns = $&dx"
echo "f_lo_ghz = $&f_lo_ghz"
echo "f_hi_ghz = $&f_hi_ghz"
echo "overlap_pct = $&overlap_pct"
echo "kd3_ns_per_v = $&kd3_ns_per_v"
echo "i_vc_na = $&i_vc_na"
echo "idd_ma = $&idd_ma"
.endc

.end
