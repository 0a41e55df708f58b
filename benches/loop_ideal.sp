* ---------------------------------------------------------------------------
* loop_ideal.sp : behavioural leodll loop, locks at a 1 GHz reference
* ---------------------------------------------------------------------------
* Fixes the ports, levels and loop gain that the transistor blocks design to.
* Delay line: ten stages, each an RC node charged at a rate set by vc and
* squared by a steep tanh, so tap step = 124 ps + 60 ps/V * vc, vc = vcp - vcn.
* K_d of the line (tap 0 to tap 8) is 8 * 60 ps/V = 0.48 ns/V; with C_f = 5 pF
* a side the pump current for eps = 0.063 is eps * C_f / K_d = 656 uA.

.param fref   = 1e9
.param tref   = {1/fref}
.param cf     = 5p
.param kd     = 0.48n
.param eps    = 0.063
.param icp    = {eps*cf/kd}
.param vstart = -0.05
.param vcm    = 1.2
.param gcm    = 2m

* reference, 30 ps edges; Vtref carries the period into .control
Vtref tref_v 0 {tref}
Vref ref 0 pulse(0 1 0.2n 30p 30p {tref/2-30p} {tref})

* ideal tap stage: delay ln2 * ctap / g(vc)
.subckt stage in out vcp vcn
.param ctap = 10f
Bg 0 x i = {ctap*0.6931}/(124p + 60p*(v(vcp)-v(vcn))) * (v(in) - v(x))
Cx x 0 {ctap}
Bo out 0 v = 0.5 + 0.5*tanh(40*(v(x)-0.5))
.ends

Xlead ref tap0 vcp vcn stage
Xd1 tap0 tap1 vcp vcn stage
Xd2 tap1 tap2 vcp vcn stage
Xd3 tap2 tap3 vcp vcn stage
Xd4 tap3 tap4 vcp vcn stage
Xd5 tap4 tap5 vcp vcn stage
Xd6 tap5 tap6 vcp vcn stage
Xd7 tap6 tap7 vcp vcn stage
Xd8 tap7 tap8 vcp vcn stage
Xtail tap8 tap9 vcp vcn stage

* tristate PFD: fb (tap 8) sets up, ref (tap 0) sets dn, both reset after 100 ps
.model toD adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model toA dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=100p fall_delay=10p)
Vone one 0 1
Aone [one tap0 tap8] [d_one d_ref d_fb] toD
Aup d_one d_fb NULL d_rst d_up d_upb ff
Adn d_one d_ref NULL d_rst d_dn d_dnb ff
Arst [d_up d_dn] d_rst and2
Aout [d_up d_dn] [up dn] toA

* pump: UP sinks from vcn, DN from vcp; sources under a common-mode loop
Bup vcn 0 i = {icp}*v(up)
Bdn vcp 0 i = {icp}*v(dn)
Bsp 0 vcp i = {gcm}*({vcm} - (v(vcp) + v(vcn))/2)
Bsn 0 vcn i = {gcm}*({vcm} - (v(vcp) + v(vcn))/2)
Cfp vcp 0 {cf} ic={vcm+vstart/2}
Cfn vcn 0 {cf} ic={vcm-vstart/2}

* combiner: AND(tap 2i, not tap 2i+1), OR of four
Bcomb comb 0 v = max(max(min(v(tap0),1-v(tap1)), min(v(tap2),1-v(tap3))), max(min(v(tap4),1-v(tap5)), min(v(tap6),1-v(tap7))))

.control
set num_threads=1
tran 1p 200n uic
* static phase error over the last 32 cycles: tap 8 against the tap 0 edge
* nearest to it, so either sign is seen
let n = 32
let tref = v(tref_v)[0]
let k = 0
let acc = 0
while k < n
  let tfrom = 200n - (n - k + 1)*tref - 0.5n
  set tf = $&tfrom
  meas tran t8 when v(tap8)=0.5 rise=1 from=$tf
  let t0from = t8 - tref/2
  set tf = $&t0from
  meas tran t0 when v(tap0)=0.5 rise=1 from=$tf
  let acc = acc + (t0 - t8)
  let k = k + 1
end
let spe = abs(acc/n)*1e12
echo "spe_ps = $&spe"
meas tran vcp_end find v(vcp) at=199n
meas tran vcn_end find v(vcn) at=199n
let vc_end = vcp_end - vcn_end
echo "vc_v = $&vc_end"
.endc
.end
