noise pfd tran: converter and detector edges at zero phase
* ---------------------------------------------------------------------------
* noise_pfd_tran.sp : converter and detector edges with charge kicks
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs. Both
* converters are driven from receivers, the feedback one by a copy of the
* reference source in phase.

.include @HEADER@
.include @NETLIST@

.param fref = @FREF@
.include @ROOT@/benches/refclk.inc

* supplies and bias
Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* feedback clock
Vfbp fbsp 0 pulse({ref_cm-ref_pp/2} {ref_cm+ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vfbn fbsn 0 pulse({ref_cm+ref_pp/2} {ref_cm-ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rfbp fbsp fbp 50
Rfbn fbsn fbn 50
Xrxf fbp fbn fbxp fbxn vbn vdd 0 rx

* converters, routes and detector
Xc0  rxp rxn c0 vbn vdd vdd_lo 0 c2c
Xc8  fbxp fbxn c8 vbn vdd vdd_lo 0 c2c
Xw0  c0 0 cparasitic c=8f
Xw8  c8 0 cparasitic c=8f
Xpfd c0 c8 arm up dn win vdd_lo 0 pfd

* arm from a logic buffer
Varm sarm 0 pwl(0 0 0.5n 0 0.53n {vdd_lo})
XMa1 sarmb sarm 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa2 sarmb sarm vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XMa3 arm sarmb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMa4 arm sarmb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u

* pump inputs: one inverter and its wire on each of up and dn
XMu1 upb up 0 0 sg13_lv_nmos w=1u l=0.13u
XMu2 upb up vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCu  up 0 cparasitic c=5f
XMd1 dnb dn 0 0 sg13_lv_nmos w=1u l=0.13u
XMd2 dnb dn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
XCd  dn 0 cparasitic c=5f

* win into one logic input
XMw1 winb win 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMw2 winb win vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u
XCw  win 0 cparasitic c=10f

* Kicks into dn take q off the node, so a late edge reads as a positive
* shift. Kicks on the receiver output put +q on rxp and -q on rxn.
Ikick dn 0 pwl(@KICK_PWL@)
Ikin rxn rxp pwl(@IN_KICK_PWL@)

.option klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxp) v(rxn) v(c0) v(up) v(dn)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @DATA@ v(rxp) v(rxn) v(c0) v(up) v(dn)
echo "noise_pfd_tran_done = 1"
.endc

.end
