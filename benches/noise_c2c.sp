noise c2c: converter output noise at its crossing bias point
* ---------------------------------------------------------------------------
* noise_c2c.sp : converter noise at a held input
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs.

.include @HEADER@
.include @NETLIST@

* supplies and bias
Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* held differential input at the receiver's output level, through the
* receiver's 250 ohm loads and output wires, noiseless here because the
* receiver's noise is counted with the receiver
Vcm  cm  0 dc @IN_CM@
Vx   sp cm dc 0
Exn  cm sn sp cm 1
Rsp  sp inp 250 noisy=0
Rsn  sn inn 250 noisy=0
Cwp  inp 0 20f
Cwn  inn 0 20f

* converter, route and the detector input it drives
Xc0  inp inn c0 vbn vdd vdd_lo 0 c2c
Xw0  c0 0 cparasitic c=8f
Vfb  c8  0 dc 0
Varm arm 0 dc {vdd_lo}
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd

* noise probe, +1 A into inp and -1 A out of inn
Iz inn inp dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
* input that puts the output at half the 1.2 V swing
dc vx -0.05 0.05 0.002
let mid = v(c0) - v(vdd_lo)/2
let xmid = 1
meas dc xmid when mid=0
if abs(xmid) > 0.049
  echo "c2c: no crossing within 50 mV"
  quit 1
end
let xlow = xmid - 0.002
let xhigh = xmid + 0.002
dc vx $&xlow $&xhigh 0.0001
let mid = v(c0) - v(vdd_lo)/2
let xfine = 1
meas dc xfine when mid=0
if abs(xfine - xmid) > 0.002
  echo "c2c: the fine sweep lost the crossing"
  quit 1
end
let xmid = xfine
echo "c2c_crossing_v = $&xmid"
alter vx dc = $&xmid
@POINTS@
echo "noise_c2c_done = 1"
.endc

.end
