* ==========================================================================
* cf.spice  loop capacitors, 5 pF from each control node
* ==========================================================================

.subckt cf vcp vcn vss
XCP1 vcp vss cap_cmim w=20.4u l=20.4u   ; 0.62 pF a unit, eight a side
XCP2 vcp vss cap_cmim w=20.4u l=20.4u
XCP3 vcp vss cap_cmim w=20.4u l=20.4u
XCP4 vcp vss cap_cmim w=20.4u l=20.4u
XCP5 vcp vss cap_cmim w=20.4u l=20.4u
XCP6 vcp vss cap_cmim w=20.4u l=20.4u
XCP7 vcp vss cap_cmim w=20.4u l=20.4u
XCP8 vcp vss cap_cmim w=20.4u l=20.4u
XCN1 vcn vss cap_cmim w=20.4u l=20.4u   ; twin of the vcp side
XCN2 vcn vss cap_cmim w=20.4u l=20.4u
XCN3 vcn vss cap_cmim w=20.4u l=20.4u
XCN4 vcn vss cap_cmim w=20.4u l=20.4u
XCN5 vcn vss cap_cmim w=20.4u l=20.4u
XCN6 vcn vss cap_cmim w=20.4u l=20.4u
XCN7 vcn vss cap_cmim w=20.4u l=20.4u
XCN8 vcn vss cap_cmim w=20.4u l=20.4u
.ends cf
