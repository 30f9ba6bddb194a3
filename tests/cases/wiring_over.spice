* wiring_over, two NMOS fingers, each terminal through 1.001 Ohm to its end
* Hand answer: drain and source 1.001/2 Ohm each, path 1.001 Ohm
.subckt wiring_over D G S VSS
X1 D__n1 G S__n1 VSS sg13_hv_nmos w=10u l=0.45u
X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u
R1 D D__n1 1.001
R2 D D__n2 1.001
R3 S S__n1 1.001
R4 S S__n2 1.001
.ends wiring_over
