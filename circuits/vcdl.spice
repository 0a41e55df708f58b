* ---------------------------------------------------------------------------
* vcdl.spice : ten-cell delay line, taps 0 to 9
* ---------------------------------------------------------------------------
* Every tap carries a 20 fF cparasitic, an estimate for about 100 um of
* metal from the cell to the combiner and converter, until the line is drawn.

.subckt vcdl rxp rxn
+ tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vcp vcn band0 band1 band2 vbn vdd vss

* lead cell
Xlead rxp rxn tap0p tap0n vcp vcn band0 band1 band2 vbn vdd vss dcell

* taps 1 to 8
Xd1 tap0p tap0n tap1p tap1n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd2 tap1p tap1n tap2p tap2n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd3 tap2p tap2n tap3p tap3n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd4 tap3p tap3n tap4p tap4n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd5 tap4p tap4n tap5p tap5n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd6 tap5p tap5n tap6p tap6n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd7 tap6p tap6n tap7p tap7n vcp vcn band0 band1 band2 vbn vdd vss dcell
Xd8 tap7p tap7n tap8p tap8n vcp vcn band0 band1 band2 vbn vdd vss dcell

* tail cell, load of tap 8
Xtail tap8p tap8n tap9p tap9n vcp vcn band0 band1 band2 vbn vdd vss dcell

* tap wires
XW0p tap0p vss cparasitic c=20f
XW0n tap0n vss cparasitic c=20f
XW1p tap1p vss cparasitic c=20f
XW1n tap1n vss cparasitic c=20f
XW2p tap2p vss cparasitic c=20f
XW2n tap2n vss cparasitic c=20f
XW3p tap3p vss cparasitic c=20f
XW3n tap3n vss cparasitic c=20f
XW4p tap4p vss cparasitic c=20f
XW4n tap4n vss cparasitic c=20f
XW5p tap5p vss cparasitic c=20f
XW5n tap5n vss cparasitic c=20f
XW6p tap6p vss cparasitic c=20f
XW6n tap6n vss cparasitic c=20f
XW7p tap7p vss cparasitic c=20f
XW7n tap7n vss cparasitic c=20f
XW8p tap8p vss cparasitic c=20f
XW8n tap8n vss cparasitic c=20f
XW9p tap9p vss cparasitic c=20f
XW9n tap9n vss cparasitic c=20f

.ends vcdl
