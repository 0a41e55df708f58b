* ==========================================================================
* cf.spice  loop capacitors, 5 pF from each control node
* ==========================================================================

.subckt cf vcp vcn vss
XCP1 vcp vss cap_cmim w=20.4u l=20.4u   ; 0.62 pF a unit, eight a side
XCP2 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP3 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP4 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP5 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP6 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP7 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCP8 vcp vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN1 vcn vss cap_cmim w=20.4u l=20.4u   ; twin of XCP1
XCN2 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN3 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN4 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN5 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN6 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN7 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
XCN8 vcn vss cap_cmim w=20.4u l=20.4u                  ; twin of XCP1
.ends cf
