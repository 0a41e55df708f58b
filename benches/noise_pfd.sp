noise pfd: detector output stage noise with its inputs held
* ---------------------------------------------------------------------------
* noise_pfd.sp : detector output stage noise, inputs held
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs. The
* dynamic nodes have no DC point inside an edge, so only the output stage is
* held: arm high and both clock inputs low, which leaves dn low.

.include @HEADER@
.include @NETLIST@

Vlo vdd_lo 0 dc {vdd_lo}

Vref c0  0 dc 0
Vfb  c8  0 dc 0
Varm arm 0 dc {vdd_lo}
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd

* pump inputs
XMu1 upb up 0 0 sg13_lv_nmos w=1u l=0.13u
XMu2 upb up vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCu  up 0 cparasitic c=5f
XMd1 dnb dn 0 0 sg13_lv_nmos w=1u l=0.13u
XMd2 dnb dn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCd  dn 0 cparasitic c=5f

* noise probe into dn
Iz 0 dn dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
@POINTS@
echo "noise_pfd_done = 1"
.endc

.end
