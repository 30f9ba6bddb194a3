* wiring_count, three NMOS fingers where the sizing has two
.subckt wiring_count D G S VSS
X1 D__n1 G S__n1 VSS sg13_hv_nmos w=10u l=0.45u
X2 S__n1 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u
X3 D__n2 G S__n2 VSS sg13_hv_nmos w=10u l=0.45u
R1 D D__n1 1
R2 D D__n2 1
R3 S S__n1 1
R4 S S__n2 1
.ends wiring_count
