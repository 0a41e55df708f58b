* ---------------------------------------------------------------------------
* resistor_nodes.spice : resistor-only nodes for the loop bench's nodeset skip
* ---------------------------------------------------------------------------

* one resistor-only node (tap), mid also on a capacitor
.subckt bias out vdd vss
XR1 vdd tap vss rppd w=1u l=2u ; sizes arbitrary, only the nodes are read
XR2 tap mid vss rhigh w=1u l=2u ; the rhigh kind, size arbitrary
XR3 mid vss vss rppd w=1u l=2u ; twin of XR1
XC1 mid vss cap_cmim w=5u l=5u ; puts mid on a capacitor
XR4 out vss vss rppd w=1u l=2u ; twin of XR1, on the port node
.ends bias

* a second cell, resistor-only node lone
.subckt other a vss
XR9 a lone vss rppd w=1u l=2u ; twin of XR1
XR8 lone vss vss rppd w=1u l=2u ; twin of XR1
.ends other
