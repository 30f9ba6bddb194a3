* wiring_no_switch, two NMOS devices on separate gates, so no multi-finger set
.subckt wiring_no_switch D G S VSS
X1 D__n1 G S__n1 VSS sg13_hv_nmos w=10u l=0.45u
X2 S__n2 H D__n2 VSS sg13_hv_nmos w=10u l=0.45u
R1 D D__n1 1
R2 D D__n2 1
R3 S S__n1 1
R4 S S__n2 1
.ends wiring_no_switch
