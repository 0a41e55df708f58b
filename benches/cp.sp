* cp bench: pump currents, matching, charge match, presets
* ============================================================================
* cp.sp : charge pump currents, matching, presets and supply
* ============================================================================

* ---- supplies and bias stand-ins -------------------------------------------
* The ideal 50 uA sources and the three preset voltages stand in for the
* bias block, the preset voltages through 1 k. DUT 1 drives a held vctrl
* source; DUT 2 drives the loop capacitor and has its own supplies, so
* idd_ma is DUT 1 alone, idle at code 8.

vsup   vdd     0 {vdd}
vlo    vdd_lo  0 {vdd_lo}
vsup2  vdd2    0 {vdd}
vlo2   vdd_lo2 0 {vdd_lo}
iref   vdd  icp  50u
iref2  vdd2 icp2 50u
vpmin  pmin_src 0 0.8
vpmid  pmid_src 0 1.2
vpmax  pmax_src 0 1.6
rpmin  pmin_src vpre_min 1k
rpmid  pmid_src vmid     1k
rpmax  pmax_src vpre_max 1k

* ---- drivers --------------------------------------------------------------
* Pulse sources through two kit inverters, as the PFD drives the pins.

.subckt bench_drv in out vdd_lo vss
XP1 mid in  vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XN1 mid in  vss    vss    sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
XN2 out mid vss    vss    sg13_lv_nmos w=2u l=0.13u
.ends bench_drv

* The source pulse is 118 ps so that the pins see 150 ps; both are printed.
vupsrc upsrc 0 dc 0 pulse(0 0 1n 30p 30p 118p 1n 4)
vdnsrc dnsrc 0 dc 0 pulse(0 0 1n 30p 30p 118p 1n 4)
XDUP   upsrc up vdd_lo 0 bench_drv
XDDN   dnsrc dn vdd_lo 0 bench_drv
XWUP   up 0 cparasitic c=10f
XWDN   dn 0 cparasitic c=10f

* ---- DUT 1: held vctrl ----------------------------------------------------

vvc    vc   0 1.2
vt0    t0   0 0
vt1    t1   0 0
vt2    t2   0 0
vt3    t3   0 {vdd_lo}
vcal   cal  0 0
vappr  appr 0 0
vp0    p0   0 0
vp1    p1   0 0
vhold  hold 0 0
XCP1 up dn t0 t1 t2 t3 cal appr p0 p1 hold vc vpre_min vmid vpre_max icp
+ vdd vdd_lo 0 cp

* ---- DUT 2: presets on the loop capacitor ----------------------------------
* V_max until 30 ns, V_min until 60 ns, V_max until 90 ns, then V_mid.

vq0    q0src 0 pwl(0 {vdd_lo} 90n {vdd_lo} 90.05n 0)
vq1    q1src 0 pwl(0 {vdd_lo} 30n {vdd_lo} 30.05n 0 60n 0 60.05n {vdd_lo})
XDQ0   q0src q0 vdd_lo2 0 bench_drv
XDQ1   q1src q1 vdd_lo2 0 bench_drv
vzero  zero 0 0
XCP2 zero zero zero zero zero zero zero zero q0 q1 zero vf vpre_min vmid
+ vpre_max icp2 vdd2 vdd_lo2 0 cp
XCF    vf 0 cf

.control
set num_threads=1
option method=trap

* ---- levels and supply ----------------------------------------------------
op
let lo = v(vdd_lo)
set hi = "$&lo"
let idd_ma = -vsup#branch * 1000
let iddlo_ma = -vlo#branch * 1000
echo "idd_ma = $&idd_ma"
echo "iddlo_ma = $&iddlo_ma"

* ---- trim codes, up alone at 1.2 V ----------------------------------------
alter vupsrc dc = $hi
op
let icp_ua = vvc#branch * 1e6
set icp_ua = "$&icp_ua"
echo "icp_ua = $&icp_ua"
alter vt3 dc = 0
op
let icp_min_ua = vvc#branch * 1e6
echo "icp_min_ua = $&icp_min_ua"
alter vt0 dc = $hi
alter vt1 dc = $hi
alter vt2 dc = $hi
alter vt3 dc = $hi
op
let icp_max_ua = vvc#branch * 1e6
echo "icp_max_ua = $&icp_max_ua"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0

* ---- match over the lock range, code 8 ------------------------------------
dc vvc 0.8 1.6 0.1
set plot_up = $curplot
alter vupsrc dc = 0
alter vdnsrc dc = $hi
dc vvc 0.8 1.6 0.1
set plot_dn = $curplot
alter vdnsrc dc = 0
let i_up = {$plot_up}.vvc#branch
let i_dn = -{$plot_dn}.vvc#branch
let match_pct = vecmax(abs(i_up - i_dn)) / ($icp_ua * 1e-6) * 100
let i_lo_ua = vecmin(i_up) * 1e6
if vecmin(i_dn) < vecmin(i_up)
  let i_lo_ua = vecmin(i_dn) * 1e6
end
* a leg that has lost its current fails the range check below
if i_lo_ua < 0.9 * $icp_ua
  let match_pct = 999
end
echo "match_pct = $&match_pct"
echo "ileg_min_ua = $&i_lo_ua"

* ---- calibration and approach legs ----------------------------------------
alter vcal dc = $hi
op
let ical_ua = vvc#branch * 1e6
echo "ical_ua = $&ical_ua"
alter vcal dc = 0
alter vappr dc = $hi
op
let iappr_ua = vvc#branch * 1e6
echo "iappr_ua = $&iappr_ua"
alter vappr dc = 0

* ---- hold: up asserted, no current ----------------------------------------
alter vhold dc = $hi
alter vupsrc dc = $hi
op
let ihold_ua = abs(vvc#branch) * 1e6
echo "ihold_ua = $&ihold_ua"
alter vhold dc = 0
alter vupsrc dc = 0
alter vt3 dc = $hi

* ---- charge match: four 150 ps pulses at 1 GHz, code 8 ---------------------
* A lone up train, then up and dn together; charge into the held vctrl, at
* V_min, V_mid and V_max. A lost edge leaves q_both at 1 nC and fails.
* Results cross plots as strings: each tran starts a new plot.
set point = 0
foreach vc_now 0.8 1.2 1.6
  alter vvc dc = $vc_now
  alter @vdnsrc[pulse] = [ 0 0 1n 30p 30p 118p 1n 4 ]
  alter @vupsrc[pulse] = [ 0 $hi 1n 30p 30p 118p 1n 4 ]
  tran 2p 6n 0 2p
  let q_up = 0
  let w_up = 0
  meas tran q_up integ vvc#branch from=0.8n to=5.8n
  meas tran w_up trig v(up) val=$hi/2 rise=1 targ v(up) val=$hi/2 fall=1
  set q_up = "$&q_up"
  set w_up = "$&w_up"
  alter @vdnsrc[pulse] = [ 0 $hi 1n 30p 30p 118p 1n 4 ]
  tran 2p 6n 0 2p
  let q_both = 1e-9
  let w_dn = 0
  meas tran q_both integ vvc#branch from=0.8n to=5.8n
  meas tran w_dn trig v(dn) val=$hi/2 rise=1 targ v(dn) val=$hi/2 fall=1
  let q_lone_fc = $q_up * 1e15 / 4
  let q_signed = q_both / $q_up * 100
  let q_pct = abs(q_signed)
  * a lone up pulse must carry near I_CP x 150 ps
  if q_lone_fc < 0.5 * 150e-12 * $icp_ua * 1e-6 * 1e15
    let q_pct = 999
  end
  set q_pct = "$&q_pct"
  if $point = 0
    set q_lo = $q_pct
  end
  if $point = 1
    set q_mid = $q_pct
    set q_mid_signed = "$&q_signed"
    set q_lone = "$&q_lone_fc"
    let w_up_ps = $w_up * 1e12
    let w_dn_ps = w_dn * 1e12
    set w_up_ps = "$&w_up_ps"
    set w_dn_ps = "$&w_dn_ps"
  end
  if $point = 2
    set q_hi = $q_pct
  end
  let next_point = $point + 1
  set point = "$&next_point"
end
alter vvc dc = 1.2
let qmatch_lo_pct = $q_lo
let qmatch_pct = $q_mid
let qmatch_hi_pct = $q_hi
let qmatch_signed_pct = $q_mid_signed
let q_up_fc = $q_lone
let up_width_ps = $w_up_ps
let dn_width_ps = $w_dn_ps
let qmatch_worst_pct = qmatch_pct
if qmatch_lo_pct > qmatch_worst_pct
  let qmatch_worst_pct = qmatch_lo_pct
end
if qmatch_hi_pct > qmatch_worst_pct
  let qmatch_worst_pct = qmatch_hi_pct
end
echo "q_up_fc = $&q_up_fc"
echo "qmatch_lo_pct = $&qmatch_lo_pct"
echo "qmatch_pct = $&qmatch_pct"
echo "qmatch_hi_pct = $&qmatch_hi_pct"
echo "qmatch_worst_pct = $&qmatch_worst_pct"
echo "qmatch_signed_pct = $&qmatch_signed_pct"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"

* ---- presets on the loop capacitor ----------------------------------------
tran 10p 120n 0 10p
let err_min = abs(v(vf) - v(vpre_min))
let err_max = abs(v(vf) - v(vpre_max))
let err_mid = abs(v(vf) - v(vmid))
let t_min = 1
let t_max = 1
let t_mid = 1
let t_q1 = 1
let t_q1b = 1
let t_q0 = 1
meas tran t_q1 when v(q1)=$hi/2 fall=1
meas tran t_q1b when v(q1)=$hi/2 rise=1
meas tran t_q0 when v(q0)=$hi/2 fall=1
meas tran t_min when err_min=0.01 fall=last from=25n to=60n
meas tran t_max when err_max=0.01 fall=last from=55n to=90n
meas tran t_mid when err_mid=0.01 fall=last from=85n to=120n
let pmin_ns = (t_min - t_q1) * 1e9
let pmax_ns = (t_max - t_q1b) * 1e9
let pmid_ns = (t_mid - t_q0) * 1e9
let preset_ns = pmin_ns
if pmax_ns > preset_ns
  let preset_ns = pmax_ns
end
* each settling must follow its own preset edge
if pmin_ns < 0.1
  let preset_ns = 999
end
if pmax_ns < 0.1
  let preset_ns = 999
end
if pmid_ns < 0.1
  let preset_ns = 999
end
echo "preset_ns = $&preset_ns"
echo "preset_min_ns = $&pmin_ns"
echo "preset_max_ns = $&pmax_ns"
echo "preset_mid_ns = $&pmid_ns"
.endc
.end
