c2c bench: converter delay and phase path skew
* ==========================================================================
* c2c.sp  converter delay and phase path skew at zero phase
* ==========================================================================

.param fref = 1e9
.param tref = {1/fref}
.include benches/refclk.inc

* The default sparse solver gives nan for the DC point of the bias block
* and receivers at tt and fast, with or without this block behind them.
* KLU with a 1 Tohm shunt on every node converged at every corner until the
* detector's re-arm change; slow devices with fast passives at 125 C then
* failed gmin and source stepping. A gmin of 1e-11 finds that point again and
* leaves every figure at the other corners unchanged.
.option klu rshunt=1e12 gmin=1e-11

.csparam tstep = {tref/200}
.csparam tlate = {ref_td+2.8*tref}
.csparam tstop = {ref_td+3.8*tref}

* ==========================================================================
* Supplies, bias and clocks
* ==========================================================================
Vdd vdd 0 dc {vdd}
Vlo vdd_lo 0 dc {vdd_lo}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* feedback clock: a copy of the reference source and receiver, in phase
Vfbp fbsp 0 pulse({ref_cm-ref_pp/2} {ref_cm+ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vfbn fbsn 0 pulse({ref_cm+ref_pp/2} {ref_cm-ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rfbp fbsp fbp 50
Rfbn fbsn fbn 50
Xrxf fbp fbn fbxp fbxn vbn vdd 0 rx

* ==========================================================================
* Converters, routes and detector
* ==========================================================================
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

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vth = v(vdd_lo)[0]/2
set vths = "$&vth"
let d0 = v(rxp)-v(rxn)
let d8 = v(fbxp)-v(fbxn)

* converter delays, CML crossing to the middle of the 1.2 V swing
meas tran t_0ir when d0=0 rise=1 from=$&tlate
meas tran t_0if when d0=0 fall=1 from=$&tlate
meas tran t_8ir when d8=0 rise=1 from=$&tlate
meas tran t_8if when d8=0 fall=1 from=$&tlate
meas tran t_0or when v(c0)=$vths rise=1 from=$&tlate
meas tran t_0of when v(c0)=$vths fall=1 from=$&tlate
meas tran t_8or when v(c8)=$vths rise=1 from=$&tlate
meas tran t_8of when v(c8)=$vths fall=1 from=$&tlate

* detector outputs
meas tran t_ur when v(up)=$vths rise=1 from=$&tlate
meas tran t_dr when v(dn)=$vths rise=1 from=$&tlate
meas tran t_uf when v(up)=$vths fall=1 from=$&tlate
meas tran t_df when v(dn)=$vths fall=1 from=$&tlate

* converter supply current, both converters
meas tran i_lo avg i(vlo) from=$&tlate to=$&tstop

let rise0 = t_0or - t_0ir
let fall0 = t_0of - t_0if
let rise8 = t_8or - t_8ir
let fall8 = t_8of - t_8if
let worst = rise0
if fall0 > worst
  let worst = fall0
end
if rise8 > worst
  let worst = rise8
end
if fall8 > worst
  let worst = fall8
end
let delay_ps = worst*1e12
let rise_ps = rise0*1e12
let fall_ps = fall0*1e12
let skew_ps = ((t_8ir - t_0ir) + (t_uf - t_ur) - (t_df - t_dr))*1e12
if rise0 <= 0 or fall0 <= 0 or rise8 <= 0 or fall8 <= 0 or t_0ir < $&tlate or t_8ir < $&tlate
  let delay_ps = 9999
  let skew_ps = 9999
end
if t_ur < t_8ir or t_dr < t_0ir or t_uf < t_ur or t_df < t_dr
  let skew_ps = 9999
end
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "skew_ps = $&skew_ps"
.endc

.end
