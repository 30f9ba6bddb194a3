* wiring_no_end, two NMOS fingers, each terminal through 0.999 Ohm to its end
* Neither resistor reaches a node named S, so the source end is missing
.subckt wiring_no_end D G S VSS
X1 D__n1 G S__n1 VSS sg13_hv_nmos w=10u l=0.45u
X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u
R1 D D__n1 0.999
R2 D D__n2 0.999
R3 S__pin S__n1 0.999
R4 S__pin S__n2 0.999
.ends wiring_no_end
