noise rx: receiver output noise at its crossing bias point
* ---------------------------------------------------------------------------
* noise_rx.sp : receiver noise at a held input
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs. The
* 50 ohm source resistors are noiseless, because the source's own noise
* belongs to the reference and is left out of the random jitter.

.include @HEADER@
.include @NETLIST@

.param ref_cm = 1.9

* supplies and bias
Vdd  vdd  0 dc {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* held differential input about the common mode
Vcm  cm    0 dc {ref_cm}
Vx   refsp cm dc 0
Exn  cm refsn refsp cm 1
Rrefp refsp refp 50 noisy=0
Rrefn refsn refn 50 noisy=0

* receiver and the lead cell it drives. The divider is left out here,
* because its latches have no DC point that they pass through while the
* receiver switches.
Xrx refp refn rxp rxn vbn vdd 0 rx
Vvcp vcp   0 dc @VCP@
Vvcn vcn   0 dc @VCN@
Vb0  band0 0 dc @BAND0@
Vb1  band1 0 dc @BAND1@
Vb2  band2 0 dc @BAND2@
Xlead rxp rxn tap0p tap0n vcp vcn band0 band1 band2 vbn vdd 0 dcell
XW0p tap0p 0 cparasitic c=20f
XW0n tap0n 0 cparasitic c=20f

* noise probe, +1 A into rxp and -1 A out of rxn
Iz rxn rxp dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
* input that balances the receiver's built-in offset
dc vx -0.08 0 0.002
let vd = v(rxp) - v(rxn)
let xbal = 1
meas dc xbal when vd=0
if xbal > -0.001 | xbal < -0.079
  echo "rx: no balance point between -80 and 0 mV"
  quit 1
end
let xlow = xbal - 0.002
let xhigh = xbal + 0.002
dc vx $&xlow $&xhigh 0.0001
let vd = v(rxp) - v(rxn)
let xfine = 1
meas dc xfine when vd=0
if abs(xfine - xbal) > 0.002
  echo "rx: the fine sweep lost the balance point"
  quit 1
end
let xbal = xfine
echo "rx_balance_v = $&xbal"
alter vx dc = $&xbal
@POINTS@
echo "noise_rx_done = 1"
.endc

.end
