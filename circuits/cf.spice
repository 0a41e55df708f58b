* ============================================================================
* cf.spice : 5 pF loop capacitor of cap_cmim units
* ============================================================================

.subckt cf vctrl vss
XC1 vctrl vss cap_cmim w=20.4u l=20.4u   ; 0.62 pF a unit, eight units
XC2 vctrl vss cap_cmim w=20.4u l=20.4u
XC3 vctrl vss cap_cmim w=20.4u l=20.4u
XC4 vctrl vss cap_cmim w=20.4u l=20.4u
XC5 vctrl vss cap_cmim w=20.4u l=20.4u
XC6 vctrl vss cap_cmim w=20.4u l=20.4u
XC7 vctrl vss cap_cmim w=20.4u l=20.4u
XC8 vctrl vss cap_cmim w=20.4u l=20.4u
.ends cf
