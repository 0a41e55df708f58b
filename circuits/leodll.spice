* ---------------------------------------------------------------------------
* leodll.spice : leodll top level, every analog block wired
* ---------------------------------------------------------------------------
* The logic's outputs (band, trim, cal, appr, preset, hold, arm, samp_en) are
* pins here. rst_n is the IP's reset (1.2 V, low = reset), the pin that also
* resets ctrl: it holds the divider in a defined state. vcp and vcn are brought out as analog test pins.

.subckt leodll refp refn outp outn
+ band0 band1 band2 trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold arm samp_en rst_n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 win ref_ok clk_div vcp vcn
+ vdd vdd_lo vss

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd vss bias

* reference path
Xrx refp refn rxp rxn vbn vdd vss rx

* delay line
Xline rxp rxn tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd vss vcdl

* combiner and output
Xcomb tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ combp combn vbn vdd vss comb
Xout combp combn outp outn vbn vdd vss outbuf

* tap input buffers and thermometer sampler
Xsamp tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ samp_en b0p b0n b8p b8n s1 s2 s3 s4 s5 s6 s7 s8 s9 vbn vdd vdd_lo vss samp

* phase path: buffered taps 0 and 8
Xc2c0 b0p b0n c0 vbn vdd vdd_lo vss c2c
Xc2c8 b8p b8n c8 vbn vdd vdd_lo vss c2c
Xw0 c0 vss cparasitic c=8f                       ; equal routes to the PFD inputs
Xw8 c8 vss cparasitic c=8f                       ; twin of Xw0
Xpfd c0 c8 arm up dn win vdd_lo vss pfd

* pump and loop capacitors
Xcp up dn trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold vcp vcn
+ vcm vpre_lo vpre_hi icp vdd vdd_lo vss cp
Xcf vcp vcn vss cf

* logic clock and reference detector
Xdiv rxp rxn divp divn rst_n vbn vdd vdd_lo vss div8
Xc2cdiv divp divn clk_div vbn vdd vdd_lo vss c2c
Xrefdet clk_div ref_ok vbn vdd vdd_lo vss refdet
.ends leodll
