* ---------------------------------------------------------------------------
* leodll.spice : leodll top level, every analog block wired
* ---------------------------------------------------------------------------
* The logic's outputs (band, trim, cal, appr, preset, hold, arm) are pins here.

.subckt leodll refp refn outp outn
+ band0 band1 band2 trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold arm
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div
+ vdd vdd_lo vss

* bias
Xbias vbn vmid vpre_min vpre_max icp vdd vss bias

* reference path
Xrx refp refn rxp rxn vbn vdd vss rx

* delay line
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vctrl band0 band1 band2 vmid vbn vdd vss vcdl

* combiner and output
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd vss comb
Xout combp combn outp outn vbn vdd vss outbuf

* one converter a tap
Xc2c0 tap0p tap0n c0 vbn vdd vdd_lo vss c2c
Xc2c1 tap1p tap1n c1 vbn vdd vdd_lo vss c2c
Xc2c2 tap2p tap2n c2 vbn vdd vdd_lo vss c2c
Xc2c3 tap3p tap3n c3 vbn vdd vdd_lo vss c2c
Xc2c4 tap4p tap4n c4 vbn vdd vdd_lo vss c2c
Xc2c5 tap5p tap5n c5 vbn vdd vdd_lo vss c2c
Xc2c6 tap6p tap6n c6 vbn vdd vdd_lo vss c2c
Xc2c7 tap7p tap7n c7 vbn vdd vdd_lo vss c2c
Xc2c8 tap8p tap8n c8 vbn vdd vdd_lo vss c2c
Xc2c9 tap9p tap9n c9 vbn vdd vdd_lo vss c2c

* equal wire to both PFD inputs
Xw0 c0 vss cparasitic c=8f
Xw8 c8 vss cparasitic c=8f

* detector, sampler, pump
Xpfd c0 c8 arm up dn win vdd_lo vss pfd
Xsamp c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd_lo vss samp
Xcp up dn trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold vctrl
+ vpre_min vmid vpre_max icp vdd vdd_lo vss cp
Xcf vctrl vss cf

* logic clock and reference detector
Xdiv rxp rxn divp divn vbn vdd vss div8
Xc2cdiv divp divn clk_div vbn vdd vdd_lo vss c2c
Xrefdet clk_div ref_ok vbn vdd vdd_lo vss refdet
.ends leodll
