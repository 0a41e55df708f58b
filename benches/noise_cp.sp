noise cp: differential current noise of the pump into the loop capacitors
* ---------------------------------------------------------------------------
* noise_cp.sp : pump current noise with its switches held
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs.

.include @HEADER@
.include @NETLIST@

* supplies and bias
Vdd   vdd    0 dc {vdd}
Vddlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* held switch inputs, the lock's trim code, calibration and presets off
Vup   up    0 dc 0
Vdn   dn    0 dc 0
Vt0   trim0 0 dc @TRIM0@
Vt1   trim1 0 dc @TRIM1@
Vt2   trim2 0 dc @TRIM2@
Vt3   trim3 0 dc @TRIM3@
Vcal  cal   0 dc 0
Vappr appr  0 dc 0
Vp0   p0    0 dc 0
Vp1   p1    0 dc 0
Vhold hold  0 dc 0

Xcp up dn trim0 trim1 trim2 trim3 cal appr p0 p1 hold vcp vcn vcm vpre_lo vpre_hi icp
+ vdd vdd_lo 0 cp
Xcf vcp vcn 0 cf

* Noiseless inductors hold vcp at vcm + vc/2 and vcn at vcm - vc/2, the
* operating point, as the loop holds them on average. Across the jitter
* band they are far above the loop capacitors' impedance.
Eh    vh  0 vcm 0 1
Vhp   vhp vh  dc @VC_HALF@
Vhn   vh  vhn dc @VC_HALF@
Lholdp vcp vhp 1k
Lholdn vcn vhn 1k

* noise probe, +1 A into vcn and -1 A out of vcp: the direction of an UP pulse
Iz vcp vcn dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
* pump current: the held vcn takes an UP sink's current
op
let idle = lholdn#branch
set idle_s = "$&idle"
alter vup dc = @VDD_LO@
op
let icp_a = abs(lholdn#branch - $idle_s)
echo "icp_a = $&icp_a"
alter vup dc = 0
@POINTS@
echo "noise_cp_done = 1"
.endc

.end
