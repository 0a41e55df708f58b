leodll refgap: missing-edge detector time base, false pulses, short stop, supply and DC state
* ---------------------------------------------------------------------------
* refgap.sp : missing-edge detector behind the reference receiver
* ---------------------------------------------------------------------------

.param fref = 1e9
.include benches/refsrc.inc

* The DC point is solved with both pins at the common mode (far die off);
* the control section then drives both sources with one schedule by alter.
.param ref_pp = 0
.param run_pp = 0.4

.csparam ref_lo = {ref_cm-run_pp/2}
.csparam ref_hi = {ref_cm+run_pp/2}
.csparam ref_tr_s = {ref_tr}
.csparam vlo_half = {vdd_lo/2}

* same solver settings as the other decks with the bias block and receiver
.option klu rshunt=1e12 gmin=1e-11

* ---- supplies and bias ----------------------------------------------------

* Vgap and Vlo_gap feed the detector alone, so their sum is its supply current.
Vdd     vdd     0 {vdd}
Vlo     vdd_lo  0 {vdd_lo}
Vgap    vdd_g   0 {vdd}
Vlo_gap vdd_lg  0 {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias
Vicp icp 0 1.0

* ---- receiver and its loads -----------------------------------------------

Cpadp refp 0 50f
Cpadn refn 0 50f
Xrx refp refn rxp rxn vbn vdd 0 rx
Xlead rxp rxn lead_p lead_n vcm vcm 0 0 0 vbn vdd 0 dcell
XClp lead_p 0 cparasitic c=20f
XCln lead_n 0 cparasitic c=20f

* ---- detector under test --------------------------------------------------

Xgap rxp rxn ref_gap vbn vdd_g vdd_lg 0 refgap
XCgap ref_gap 0 cparasitic c=5f
XMlon gapb ref_gap 0 0           sg13_lv_nmos w=0.74u l=0.13u
XMlop gapb ref_gap vdd_lo vdd_lo sg13_lv_pmos w=1.12u l=0.13u

* A second detector has both pins on the receiver's own common mode, 0 V
* differential at its input, to show that its DC state needs no offset
* ahead of it.
Rcmp rxp cm_mid 1meg
Rcmn rxn cm_mid 1meg
Ccm  cm_mid 0 1p
Xgap_mid cm_mid cm_mid gap_mid vbn vdd vdd_lo 0 refgap

.control
set num_threads=1

* ---- DC point -------------------------------------------------------------
op
let dc_run_v = v(ref_gap)
let dc_mid_v = v(gap_mid)
let dc_gap_v = min(dc_run_v, dc_mid_v)
set dc_run = "$&dc_run_v"
set dc_mid = "$&dc_mid_v"
set dc_gap = "$&dc_gap_v"
setplot const
destroy all
echo "dc_gap_run_v = $dc_run"
echo "dc_gap_mid_v = $dc_mid"
echo "dc_gap_v = $dc_gap"

* ---- schedule -------------------------------------------------------------
* One transient, from the DC point, on one list of edges:
*   24 cycles at 750 MHz, then 24 at 1 GHz (false pulses, supply);
*   a short stop, the reference low for three 1 GHz periods;
*   12 cycles, a long stop low, 12 cycles, a long stop high, 6 cycles.
let t750 = 1/750e6
let t1g = 1e-9
let n750 = 24
let n1g = 24
let nmid = 12
let tlong = 10n
let tfirst = 3n

* edge list: time and the level after the edge
let edge_max = 2*(n750 + n1g + 3*nmid + 1) + 8
let tedge = vector(edge_max)
let level = vector(edge_max)
let edges = 0
let t = tfirst

let k = 0
while k < n750
  let tedge[edges] = t
  let level[edges] = 1
  let tedge[edges+1] = t + 0.5*t750
  let level[edges+1] = -1
  let edges = edges + 2
  let t = t + t750
  let k = k + 1
end
let tend750 = t

let k = 0
while k < n1g
  let tedge[edges] = t
  let level[edges] = 1
  let tedge[edges+1] = t + 0.5*t1g
  let level[edges+1] = -1
  let edges = edges + 2
  let t = t + t1g
  let k = k + 1
end
let tend1g = t

* short stop: three rising edges missing
let tmiss = t
let t = t + 3*t1g
let tret = t

let k = 0
while k < nmid
  let tedge[edges] = t
  let level[edges] = 1
  let tedge[edges+1] = t + 0.5*t1g
  let level[edges+1] = -1
  let edges = edges + 2
  let t = t + t1g
  let k = k + 1
end

* long stop low
let tstop_lo = t - 0.5*t1g
let t = t + tlong

let k = 0
while k < nmid
  let tedge[edges] = t
  let level[edges] = 1
  let tedge[edges+1] = t + 0.5*t1g
  let level[edges+1] = -1
  let edges = edges + 2
  let t = t + t1g
  let k = k + 1
end

* long stop high
let tedge[edges] = t
let level[edges] = 1
let edges = edges + 1
let tstop_hi = t
let t = t + tlong

let tedge[edges] = t
let level[edges] = -1
let edges = edges + 1
let t = t + 0.5*t1g
let k = 0
while k < nmid/2
  let tedge[edges] = t
  let level[edges] = 1
  let tedge[edges+1] = t + 0.5*t1g
  let level[edges+1] = -1
  let edges = edges + 2
  let t = t + t1g
  let k = k + 1
end
let tend = t + 2n

* piecewise-linear sources: the common mode, the step to low, the edges
let npt = 2*edges + 4
let tv = vector(npt)
let lv = vector(npt)
let tv[0] = 0
let lv[0] = 0
let tv[1] = 1n
let lv[1] = 0
let tv[2] = 1n + ref_tr_s
let lv[2] = -1
let i = 3
let k = 0
while k < edges
  let tv[i] = tedge[k]
  let lv[i] = -level[k]
  let tv[i+1] = tedge[k] + ref_tr_s
  let lv[i+1] = level[k]
  let i = i + 2
  let k = k + 1
end
let tv[i] = tend + 1n
let lv[i] = level[edges-1]
let swing = 0.5*(ref_hi - ref_lo)
let cm = 0.5*(ref_hi + ref_lo)
let pwp = vector(2*npt)
let pwn = vector(2*npt)
let k = 0
while k < npt
  let pwp[2*k] = tv[k]
  let pwn[2*k] = tv[k]
  let pwp[2*k+1] = cm + swing*lv[k]
  let pwn[2*k+1] = cm - swing*lv[k]
  let k = k + 1
end
alter @vrefp[pwl] = pwp
alter @vrefn[pwl] = pwn

* ---- transient: 10 ps steps, 100 a cycle at 1 GHz -------------------------
tran 10p $&tend 0 10p
let vd = v(rxp) - v(rxn)
let idd = -(i(vgap) + i(vlo_gap))

* ---- false pulses while running -------------------------------------------
* Windows start two cycles into each rate, after the detector has left its
* DC state. A ref_gap already high at a window's start counts as one pulse.
let w1a = tfirst + 2*t750
let w1b = tend750
let w2a = tend750 + 2*t1g
let w2b = tend1g
let gap_false = 0
let win = 0
while win < 2
  let wa = w1a
  let wb = w1b
  if win > 0
    let wa = w2a
    let wb = w2b
  end
  let v0 = 2
  meas tran v0 find v(ref_gap) at=$&wa
  if v0 > vlo_half
    let gap_false = gap_false + 1
  end
  let k = 1
  let found = 1
  while found > 0 & k <= 100
    let tr = -1
    meas tran tr when v(ref_gap)=$&vlo_half rise=$&k from=$&wa to=$&wb
    let found = 0
    if tr > 0
      let gap_false = gap_false + 1
      let found = 1
    end
    let k = k + 1
  end
  let win = win + 1
end
meas tran gap_run_max_v max v(ref_gap) from=$&w1a to=$&w2b
echo "gap_false = $&gap_false"
echo "gap_run_max_v = $&gap_run_max_v"

* ---- supply current while running -----------------------------------------
let i750 = -1
let i1g = -1
meas tran i750 avg idd from=$&w1a to=$&w1b
meas tran i1g avg idd from=$&w2a to=$&w2b
let idd_ma = 999
if i750 > 0 & i1g > 0
  let idd_ma = 1000*max(i750, i1g)
end
let idd_750_ma = 1000*i750
let idd_1g_ma = 1000*i1g
echo "idd_750_ma = $&idd_750_ma"
echo "idd_1g_ma = $&idd_1g_ma"
echo "idd_ma = $&idd_ma"

* ---- short stop -----------------------------------------------------------
* The first missing edge is expected one period after the last rising
* crossing of rxp and rxn.
let tlast = -1
let tset = -1
let tret_x = -1
let tclr = -1
let wl = tmiss - 1.5n
meas tran tlast when vd=0 rise=LAST from=$&wl to=$&tmiss
let texp = tlast + t1g
meas tran tset when v(ref_gap)=$&vlo_half rise=1 from=$&tmiss to=$&tret
meas tran tret_x when vd=0 rise=1 from=$&tret
meas tran tclr when v(ref_gap)=$&vlo_half fall=1 from=$&tret
let gap_short_ns = 999
let gap_release_ns = 999
if tlast > 0 & tset > texp
  let gap_short_ns = 1e9*(tset - texp)
  if tret_x > tret & tclr > tret_x
    let gap_release_ns = 1e9*(tclr - tret_x)
  end
else
  echo "refgap: ref_gap did not rise between the first missing edge and the return"
end
echo "gap_short_ns = $&gap_short_ns"
echo "gap_release_ns = $&gap_release_ns"

* ---- long stops, low then high --------------------------------------------
* The time base runs from the last crossing of rxp and rxn before each stop.
let stop = 0
while stop < 2
  let ts = tstop_lo
  if stop > 0
    let ts = tstop_hi
  end
  let tx = -1
  let tg = -1
  let tb = -1
  let xa = ts - 0.5n
  let xb = ts + 0.5n
  let gb = ts + tlong
  meas tran tx when vd=0 cross=LAST from=$&xa to=$&xb
  meas tran tg when v(ref_gap)=$&vlo_half rise=1 from=$&ts to=$&gb
  if tx > 0 & tg > tx
    let tb = 1e9*(tg - tx)
  else
    echo "refgap: no time-out found in a long stop"
  end
  echo "gap_timebase_ns = $&tb"

  * from the last rising crossing alone, as the logic's model counts it
  let txr = -1
  let tbr = -1
  let xr = ts - 1.5n
  meas tran txr when vd=0 rise=LAST from=$&xr to=$&xb
  if txr > 0 & tg > txr
    let tbr = 1e9*(tg - txr)
  end
  echo "gap_from_rise_ns = $&tbr"
  let stop = stop + 1
end

* CPU seconds of the run, after its parse
rusage time
.endc
.end
