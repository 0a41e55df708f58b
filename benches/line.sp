line bench: tuning curves, range and band overlap of the delay line
* ---------------------------------------------------------------------------
* line.sp : delay line tuning curves, range, band overlap
* ---------------------------------------------------------------------------
* Every tap carries the same stand-in load until the combiner and converter
* are ready: a combiner pair base (an npn pair on a unit tail), an emitter
* follower with its unit tail, and 10 fF of cparasitic a side. The stand-ins
* run from their own supply, so idd_ma is the line alone.

.include circuits/vcdl.spice

* supplies and bias
vddl vdd 0 dc {vdd}
vddx vddx 0 dc {vdd}

* vbn: eight unit legs on 800 uA, so the tails' base current moves it little
ibias vddx vbn dc 800u
XQbd vbn vbn ebd 0 npn13G2 Nx=8 selft=0
XRbd ebd 0 0 rppd w=8u l=7.5u
XCbn vbn 0 cap_cmim w=40u l=40u

* controls
vvmid vmid 0 dc 1.2
vvctrl vctrl 0 dc 1.2
vb0 band0 0 dc 0
vb1 band1 0 dc 0
vb2 band2 0 dc 0

* reference driver: 50 ohm pulse source into one CML stage, 30 ps edges
* The line is driven at 750 MHz, the lowest reference. At 1 GHz the slow
* corner's upper bands can't settle a half period and drop edges, and only
* a 750 MHz reference ever uses a line longer than 1 ns.
vsp srcp 0 pulse({vdd-0.3} {vdd} 0.2n 30p 30p 637p 1.3333n)
vsn srcn 0 pulse({vdd} {vdd-0.3} 0.2n 30p 30p 637p 1.3333n)
XRsp srcp inp 0 rppd w=4u l=0.5u
XRsn srcn inn 0 rppd w=4u l=0.5u
XQda rxn inp ed 0 npn13G2 Nx=4 selft=0
XQdb rxp inn ed 0 npn13G2 Nx=4 selft=0
XRdp vddx rxp 0 rppd w=2u l=2.6u
XRdn vddx rxn 0 rppd w=2u l=2.6u
XQdt ed vbn edt 0 npn13G2 Nx=8 selft=0
XRdt edt 0 0 rppd w=8u l=7.5u

* line
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vctrl band0 band1 band2 vmid vbn vdd 0 vcdl

* tap load stand-ins
.subckt tapload tp tn vbn vddx vss
XQpa vddx tp ep vss npn13G2 Nx=1 selft=0
XQpb vddx tn ep vss npn13G2 Nx=1 selft=0
XQpt ep vbn ept vss npn13G2 Nx=1 selft=0
XRpt ept vss vss rppd w=1u l=7.5u
XQfp vddx tp fp vss npn13G2 Nx=1 selft=0
XQft fp vbn fpt vss npn13G2 Nx=1 selft=0
XRft fpt vss vss rppd w=1u l=7.5u
XQfn vddx tn fn vss npn13G2 Nx=1 selft=0
XQfu fn vbn fnt vss npn13G2 Nx=1 selft=0
XRfu fnt vss vss rppd w=1u l=7.5u
XCwp tp vss cparasitic c=10f
XCwn tn vss cparasitic c=10f
.ends tapload
XL0 tap0p tap0n vbn vddx 0 tapload
XL1 tap1p tap1n vbn vddx 0 tapload
XL2 tap2p tap2n vbn vddx 0 tapload
XL3 tap3p tap3n vbn vddx 0 tapload
XL4 tap4p tap4n vbn vddx 0 tapload
XL5 tap5p tap5n vbn vddx 0 tapload
XL6 tap6p tap6n vbn vddx 0 tapload
XL7 tap7p tap7n vbn vddx 0 tapload
XL8 tap8p tap8n vbn vddx 0 tapload
XL9 tap9p tap9n vbn vddx 0 tapload

* No KLU: with it the operating point of one transient at tt, 27 C failed,
* which the default solver finds.
.csparam vlogic = {vdd_lo}

.control
set num_threads=1

* bookkeeping lives in the const plot; every analysis returns to it
setplot const
let bad = 0
let dmin = vector(8)
let dmax = vector(8)
let vend = vector(2)
let vend[0] = 0.8
let vend[1] = 1.6
let vkd = vector(2)
let vkd[0] = 1.15
let vkd[1] = 1.25
let dkd = vector(2)

* DC: control and supply current at vmid
op
let ictl = -i(vvctrl)*1e9
let iddl = -i(vddl)*1e3
set ictl = "$&ictl"
set iddl = "$&iddl"
setplot const
destroy all
let i_vctrl_na = $ictl
let idd_ma = $iddl

* tuning curve ends, every band
let code = 0
while code < 8
  let b0 = (code % 2)*vlogic
  let b1 = (floor(code/2) % 2)*vlogic
  let b2 = (floor(code/4) % 2)*vlogic
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  let side = 0
  while side < 2
    let vc = vend[side]
    alter vvctrl dc = $&vc
    tran 26p 6.6n
    let d0 = v(tap0p) - v(tap0n)
    let d1 = v(tap1p) - v(tap1n)
    let d2 = v(tap2p) - v(tap2n)
    let d3 = v(tap3p) - v(tap3n)
    let d4 = v(tap4p) - v(tap4n)
    let d5 = v(tap5p) - v(tap5n)
    let d6 = v(tap6p) - v(tap6n)
    let d7 = v(tap7p) - v(tap7n)
    let d8 = v(tap8p) - v(tap8n)
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    let t7 = -1
    let t8 = -1
    meas tran t0 when d0=0 rise=1 td=1.9n
    meas tran t1 when d1=0 rise=1 td=$&t0
    meas tran t2 when d2=0 rise=1 td=$&t1
    meas tran t3 when d3=0 rise=1 td=$&t2
    meas tran t4 when d4=0 rise=1 td=$&t3
    meas tran t5 when d5=0 rise=1 td=$&t4
    meas tran t6 when d6=0 rise=1 td=$&t5
    meas tran t7 when d7=0 rise=1 td=$&t6
    meas tran t8 when d8=0 rise=1 td=$&t7
    let steps = vector(8)
    let steps[0] = t1 - t0
    let steps[1] = t2 - t1
    let steps[2] = t3 - t2
    let steps[3] = t4 - t3
    let steps[4] = t5 - t4
    let steps[5] = t6 - t5
    let steps[6] = t7 - t6
    let steps[7] = t8 - t7
    let dline = t8 - t0
    let smin = vecmin(steps)
    let smax = vecmax(steps)
    set dline = "$&dline"
    set smin = "$&smin"
    set smax = "$&smax"
    set tzero = "$&t0"
    setplot const
    destroy all
    let dline = $dline
    let smin = $smin
    let smax = $smax
    let tzero = $tzero
    if tzero < 1.9n
      let bad = bad + 1
    end
    if smin < 40p
      let bad = bad + 1
    end
    if smax > 400p
      let bad = bad + 1
    end
    if side = 0
      let dmin[code] = dline
    else
      let dmax[code] = dline
    end
    let side = side + 1
  end
  let code = code + 1
end

* gain at vmid, band 3
alter vb0 dc = $&vlogic
alter vb1 dc = $&vlogic
alter vb2 dc = 0
let side = 0
while side < 2
  let vc = vkd[side]
  alter vvctrl dc = $&vc
  tran 26p 6.6n
    let d0 = v(tap0p) - v(tap0n)
    let d1 = v(tap1p) - v(tap1n)
    let d2 = v(tap2p) - v(tap2n)
    let d3 = v(tap3p) - v(tap3n)
    let d4 = v(tap4p) - v(tap4n)
    let d5 = v(tap5p) - v(tap5n)
    let d6 = v(tap6p) - v(tap6n)
    let d7 = v(tap7p) - v(tap7n)
    let d8 = v(tap8p) - v(tap8n)
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    let t7 = -1
    let t8 = -1
    meas tran t0 when d0=0 rise=1 td=1.9n
    meas tran t1 when d1=0 rise=1 td=$&t0
    meas tran t2 when d2=0 rise=1 td=$&t1
    meas tran t3 when d3=0 rise=1 td=$&t2
    meas tran t4 when d4=0 rise=1 td=$&t3
    meas tran t5 when d5=0 rise=1 td=$&t4
    meas tran t6 when d6=0 rise=1 td=$&t5
    meas tran t7 when d7=0 rise=1 td=$&t6
    meas tran t8 when d8=0 rise=1 td=$&t7
    let steps = vector(8)
    let steps[0] = t1 - t0
    let steps[1] = t2 - t1
    let steps[2] = t3 - t2
    let steps[3] = t4 - t3
    let steps[4] = t5 - t4
    let steps[5] = t6 - t5
    let steps[6] = t7 - t6
    let steps[7] = t8 - t7
    let dline = t8 - t0
    let smin = vecmin(steps)
    let smax = vecmax(steps)
    set dline = "$&dline"
    set smin = "$&smin"
    set smax = "$&smax"
    set tzero = "$&t0"
    setplot const
    destroy all
    let dline = $dline
    let smin = $smin
    let smax = $smax
    let tzero = $tzero
    if tzero < 1.9n
      let bad = bad + 1
    end
    if smin < 40p
      let bad = bad + 1
    end
    if smax > 400p
      let bad = bad + 1
    end
  let dkd[side] = dline
  let side = side + 1
end
let kd_ns_per_v = (dkd[1] - dkd[0])/(vkd[1] - vkd[0])*1e9

* figures
let fmin = 4/dmax/1e9
let fmax = 4/dmin/1e9
let f_lo_ghz = fmin[7]
let f_hi_ghz = fmax[0]
let ovl = vector(7)
let pair = 0
while pair < 7
  let lo_a = fmin[pair]
  let hi_a = fmax[pair]
  let lo_b = fmin[pair+1]
  let hi_b = fmax[pair+1]
  let hi = (hi_a + hi_b - abs(hi_a - hi_b))/2
  let lo = (lo_a + lo_b + abs(lo_a - lo_b))/2
  let wa = hi_a - lo_a
  let wb = hi_b - lo_b
  let wn = (wa + wb - abs(wa - wb))/2
  let ovl[pair] = (hi - lo)/wn*100
  let pair = pair + 1
end
let overlap_pct = vecmin(ovl)
if vecmin(dmax - dmin) <= 0
  let bad = bad + 1
end
if kd_ns_per_v < 0.01
  let bad = bad + 1
end
if bad > 0
  echo "line: $&bad measures out of range; range figures forced to fail"
  let f_lo_ghz = 99
  let f_hi_ghz = 0
  let overlap_pct = -100
end

* information per band
let dn = dmin[0]*1e9
let dx = dmax[0]*1e9
echo "d_min_b0_ns = $&dn"
echo "d_max_b0_ns = $&dx"
let dn = dmin[1]*1e9
let dx = dmax[1]*1e9
echo "d_min_b1_ns = $&dn"
echo "d_max_b1_ns = $&dx"
let dn = dmin[2]*1e9
let dx = dmax[2]*1e9
echo "d_min_b2_ns = $&dn"
echo "d_max_b2_ns = $&dx"
let dn = dmin[3]*1e9
let dx = dmax[3]*1e9
echo "d_min_b3_ns = $&dn"
echo "d_max_b3_ns = $&dx"
let dn = dmin[4]*1e9
let dx = dmax[4]*1e9
echo "d_min_b4_ns = $&dn"
echo "d_max_b4_ns = $&dx"
let dn = dmin[5]*1e9
let dx = dmax[5]*1e9
echo "d_min_b5_ns = $&dn"
echo "d_max_b5_ns = $&dx"
let dn = dmin[6]*1e9
let dx = dmax[6]*1e9
echo "d_min_b6_ns = $&dn"
echo "d_max_b6_ns = $&dx"
let dn = dmin[7]*1e9
let dx = dmax[7]*1e9
echo "d_min_b7_ns = $&dn"
echo "d_max_b7_ns = $&dx"
echo "f_lo_ghz = $&f_lo_ghz"
echo "f_hi_ghz = $&f_hi_ghz"
echo "overlap_pct = $&overlap_pct"
echo "kd_ns_per_v = $&kd_ns_per_v"
echo "i_vctrl_na = $&i_vctrl_na"
echo "idd_ma = $&idd_ma"
.endc

.end
