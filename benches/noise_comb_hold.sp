noise comb hold: combiner levels at the crossing bias point
* ---------------------------------------------------------------------------
* noise_comb_hold.sp : combiner held where its output crosses
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs.
* The combiner is held with tap 0 at the point where the output crosses,
* tap 1 low and every other AND off, and the levels on its path are printed
* for the stage copies of noise_comb.sp.

.include @HEADER@
.include @NETLIST@

* supplies and bias
Vdd vdd 0 dc {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ============================================================================
* Held combiner
* ============================================================================
* tap 0 is swept about its common mode, the other taps sit at their levels
.param thi = @TAP_HIGH@
.param tlo = @TAP_LOW@
.param tcm = {(thi + tlo)/2}
Vcm  t0m  0 dc {tcm}
Vx   tap0p t0m dc 0
Exn  t0m tap0n tap0p t0m 1
Vt1p tap1p 0 dc {tlo}
Vt1n tap1n 0 dc {thi}
Vt2p tap2p 0 dc {tlo}
Vt2n tap2n 0 dc {thi}
Vt3p tap3p 0 dc {tlo}
Vt3n tap3n 0 dc {thi}
Vt4p tap4p 0 dc {tlo}
Vt4n tap4n 0 dc {thi}
Vt5p tap5p 0 dc {tlo}
Vt5n tap5n 0 dc {thi}
Vt6p tap6p 0 dc {tlo}
Vt6n tap6n 0 dc {thi}
Vt7p tap7p 0 dc {tlo}
Vt7n tap7n 0 dc {thi}
Vt8p tap8p 0 dc {tlo}
Vt8n tap8n 0 dc {thi}
Vt9p tap9p 0 dc {tlo}
Vt9n tap9n 0 dc {thi}
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd 0 comb
Xbuf combp combn outp outn vbn vdd 0 outbuf
XCout outp outn cap_cmim w=6.3u l=6.3u

.options @OPTIONS@

.control
set num_threads=1
* tap 0 where the output crosses. The symmetric gates balance the chain
* within microvolts of zero, so one fine sweep about zero finds it.
dc vx -0.002 0.002 0.0001
let vd = v(outp) - v(outn)
let xmid = 1
meas dc xmid when vd=0
if abs(xmid) > 0.0019
  echo "comb: the output does not cross within 2 mV of tap 0"
  quit 1
end
echo "comb_crossing_v = $&xmid"
alter vx dc = $&xmid
op
let level = v(tap0p)
echo "level_tap0p = $&level"
let level = v(tap0n)
echo "level_tap0n = $&level"
let level = v(tap1p)
echo "level_tap1p = $&level"
let level = v(tap1n)
echo "level_tap1n = $&level"
let level = v(xcomb.and0p)
echo "level_and0p = $&level"
let level = v(xcomb.and0n)
echo "level_and0n = $&level"
let level = v(xcomb.and1p)
echo "level_and1p = $&level"
let level = v(xcomb.and1n)
echo "level_and1n = $&level"
let level = v(xcomb.or01p)
echo "level_or01p = $&level"
let level = v(xcomb.or01n)
echo "level_or01n = $&level"
let level = v(xcomb.or23p)
echo "level_or23p = $&level"
let level = v(xcomb.or23n)
echo "level_or23n = $&level"
let level = v(combp)
echo "level_combp = $&level"
let level = v(combn)
echo "level_combn = $&level"
let chain1 = v(xcomb.and0p) - v(xcomb.and0n)
let chain2 = v(xcomb.or01n) - v(xcomb.or01p)
let chain3 = v(combp) - v(combn)
echo "chain_and_v = $&chain1"
echo "chain_or01_v = $&chain2"
echo "chain_or03_v = $&chain3"
echo "noise_comb_hold_done = 1"
.endc

.end
