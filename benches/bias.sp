bias block: levels, unit leg current, supply rejection, load
* the block's own supply: ramp from zero, then 20 mV peak at 10 MHz from 6 us
vdd vdd vrip dc {vdd} ac 1 pwl(0 0 1u {vdd})
vrip vrip 0 dc 0 sin(0 20m 10meg 6u)
vddu vddu 0 dc {vdd}
vcol col 0 dc 1.5

* block under test, loaded as in the loop
xb vbn vmid vpmin vpmax icp vdd 0 bias
vicp icp icpd 0
xmd icpd icpd 0 0 sg13_hv_nmos w=40u l=1u
xw vbn 0 cparasitic c=2p

* measuring unit leg
vcu cu 0 dc 1.5
xqu cu vbn eu 0 npn13G2 Nx=1 selft=0
xru eu 0 0 rppd w=1u l=7.5u

* tails of the loop: 35 legs of 8 units, 28 mA in all
xq1  col vbn e1  0 npn13G2 Nx=8 selft=0
xr1  e1  0 0 rppd w=8u l=7.5u
xq2  col vbn e2  0 npn13G2 Nx=8 selft=0
xr2  e2  0 0 rppd w=8u l=7.5u
xq3  col vbn e3  0 npn13G2 Nx=8 selft=0
xr3  e3  0 0 rppd w=8u l=7.5u
xq4  col vbn e4  0 npn13G2 Nx=8 selft=0
xr4  e4  0 0 rppd w=8u l=7.5u
xq5  col vbn e5  0 npn13G2 Nx=8 selft=0
xr5  e5  0 0 rppd w=8u l=7.5u
xq6  col vbn e6  0 npn13G2 Nx=8 selft=0
xr6  e6  0 0 rppd w=8u l=7.5u
xq7  col vbn e7  0 npn13G2 Nx=8 selft=0
xr7  e7  0 0 rppd w=8u l=7.5u
xq8  col vbn e8  0 npn13G2 Nx=8 selft=0
xr8  e8  0 0 rppd w=8u l=7.5u
xq9  col vbn e9  0 npn13G2 Nx=8 selft=0
xr9  e9  0 0 rppd w=8u l=7.5u
xq10 col vbn e10 0 npn13G2 Nx=8 selft=0
xr10 e10 0 0 rppd w=8u l=7.5u
xq11 col vbn e11 0 npn13G2 Nx=8 selft=0
xr11 e11 0 0 rppd w=8u l=7.5u
xq12 col vbn e12 0 npn13G2 Nx=8 selft=0
xr12 e12 0 0 rppd w=8u l=7.5u
xq13 col vbn e13 0 npn13G2 Nx=8 selft=0
xr13 e13 0 0 rppd w=8u l=7.5u
xq14 col vbn e14 0 npn13G2 Nx=8 selft=0
xr14 e14 0 0 rppd w=8u l=7.5u
xq15 col vbn e15 0 npn13G2 Nx=8 selft=0
xr15 e15 0 0 rppd w=8u l=7.5u
xq16 col vbn e16 0 npn13G2 Nx=8 selft=0
xr16 e16 0 0 rppd w=8u l=7.5u
xq17 col vbn e17 0 npn13G2 Nx=8 selft=0
xr17 e17 0 0 rppd w=8u l=7.5u
xq18 col vbn e18 0 npn13G2 Nx=8 selft=0
xr18 e18 0 0 rppd w=8u l=7.5u
xq19 col vbn e19 0 npn13G2 Nx=8 selft=0
xr19 e19 0 0 rppd w=8u l=7.5u
xq20 col vbn e20 0 npn13G2 Nx=8 selft=0
xr20 e20 0 0 rppd w=8u l=7.5u
xq21 col vbn e21 0 npn13G2 Nx=8 selft=0
xr21 e21 0 0 rppd w=8u l=7.5u
xq22 col vbn e22 0 npn13G2 Nx=8 selft=0
xr22 e22 0 0 rppd w=8u l=7.5u
xq23 col vbn e23 0 npn13G2 Nx=8 selft=0
xr23 e23 0 0 rppd w=8u l=7.5u
xq24 col vbn e24 0 npn13G2 Nx=8 selft=0
xr24 e24 0 0 rppd w=8u l=7.5u
xq25 col vbn e25 0 npn13G2 Nx=8 selft=0
xr25 e25 0 0 rppd w=8u l=7.5u
xq26 col vbn e26 0 npn13G2 Nx=8 selft=0
xr26 e26 0 0 rppd w=8u l=7.5u
xq27 col vbn e27 0 npn13G2 Nx=8 selft=0
xr27 e27 0 0 rppd w=8u l=7.5u
xq28 col vbn e28 0 npn13G2 Nx=8 selft=0
xr28 e28 0 0 rppd w=8u l=7.5u
xq29 col vbn e29 0 npn13G2 Nx=8 selft=0
xr29 e29 0 0 rppd w=8u l=7.5u
xq30 col vbn e30 0 npn13G2 Nx=8 selft=0
xr30 e30 0 0 rppd w=8u l=7.5u
xq31 col vbn e31 0 npn13G2 Nx=8 selft=0
xr31 e31 0 0 rppd w=8u l=7.5u
xq32 col vbn e32 0 npn13G2 Nx=8 selft=0
xr32 e32 0 0 rppd w=8u l=7.5u
xq33 col vbn e33 0 npn13G2 Nx=8 selft=0
xr33 e33 0 0 rppd w=8u l=7.5u
xq34 col vbn e34 0 npn13G2 Nx=8 selft=0
xr34 e34 0 0 rppd w=8u l=7.5u
xq35 col vbn e35 0 npn13G2 Nx=8 selft=0
xr35 e35 0 0 rppd w=8u l=7.5u

* unloaded twin, for the load step on vbn
xbu vbnu vmidu vpminu vpmaxu icpu vddu 0 bias
vicpu icpu icpdu 0
xmdu icpdu icpdu 0 0 sg13_hv_nmos w=40u l=1u

.control
op
let i_unit_ua = -i(vcu)*1e6
let icp_ua = i(vicp)*1e6
let idd_ma = -i(vdd)*1e3
let itail_ma = -i(vcol)*1e3
let vbn_load_mv = (v(vbnu) - v(vbn))*1e3
let vbn_v = v(vbn)
let vmid_v = v(vmid)
let vpre_min_v = v(vpmin)
let vpre_max_v = v(vpmax)
let vicp_v = v(icpd)
echo "i_unit_ua = $&i_unit_ua"
echo "vbn_v = $&vbn_v"
echo "vbn_load_mv = $&vbn_load_mv"
echo "itail_ma = $&itail_ma"
echo "vmid_v = $&vmid_v"
echo "vpre_min_v = $&vpre_min_v"
echo "vpre_max_v = $&vpre_max_v"
echo "icp_ua = $&icp_ua"
echo "vicp_v = $&vicp_v"
echo "idd_ma = $&idd_ma"

* small-signal rejection at 10 MHz
ac lin 1 10meg 10meg
let psrr_vbn_db = db(v(vbn))
let psrr_vmid_db = db(v(vmid))
echo "psrr_vbn_db = $&psrr_vbn_db"
echo "psrr_vmid_db = $&psrr_vmid_db"

* start-up from zero, then the ripple; 200 steps a ripple cycle
tran 0.5n 8u 0 0.5n uic
meas tran vmid_start find v(vmid) at=6u
meas tran vbn_start find v(vbn) at=6u
meas tran vbn_pp pp v(vbn) from=7u to=8u
meas tran vmid_pp pp v(vmid) from=7u to=8u
meas tran vpmin_pp pp v(vpmin) from=7u to=8u
meas tran vpmax_pp pp v(vpmax) from=7u to=8u
meas tran vdd_pp pp v(vdd) from=7u to=8u
if vdd_pp < 0.038 | vdd_pp > 0.042
  echo "ripple_source_error = 1"
end
let start_vmid_err_mv = (vmid_start - op1.vmid_v)*1e3
let start_vbn_err_mv = (vbn_start - op1.vbn_v)*1e3
let vbn_ripple_mv = vbn_pp*1e3
let vmid_ripple_mv = vmid_pp*1e3
let vpre_min_ripple_mv = vpmin_pp*1e3
let vpre_max_ripple_mv = vpmax_pp*1e3
echo "start_vmid_err_mv = $&start_vmid_err_mv"
echo "start_vbn_err_mv = $&start_vbn_err_mv"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
echo "vpre_min_ripple_mv = $&vpre_min_ripple_mv"
echo "vpre_max_ripple_mv = $&vpre_max_ripple_mv"
.endc
.end
