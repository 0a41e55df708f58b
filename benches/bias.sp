bias block: levels, unit current, rejection
vdd vdd 0 dc {vdd} ac 1
xb vbn vmid vpmin vpmax icp vdd 0 bias
vi icp icpd 0
xmd icpd icpd 0 0 sg13_hv_nmos w=4u l=1u
xq cu vbn eu 0 npn13G2 Nx=1
xr eu 0 0 rppd w=1u l=7.5u
vcu cu 0 1.5
.control
op
let iu = -i(vcu)*1e6
let ic = i(vi)*1e6
let idd = -i(vdd)*1e3
echo "i_unit_ua = $&iu"
echo "vbn_v = $&v(vbn)"
echo "vmid_v = $&v(vmid)"
echo "vpre_min_v = $&v(vpmin)"
echo "vpre_max_v = $&v(vpmax)"
echo "vbg_v = $&v(xb.vbg)"
echo "icp_ua = $&ic"
echo "vicp_v = $&v(icpd)"
echo "idd_ma = $&idd"
echo "ca = $&v(xb.ca)"
echo "a2 = $&v(xb.a2)"
echo "su = $&v(xb.su)"
ac lin 1 10meg 10meg
let pv = db(v(vbn))
let pm = db(v(vmid))
echo "psrr_vbn_db = $&pv"
echo "psrr_vmid_db = $&pm"
.endc
.end
