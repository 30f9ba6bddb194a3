* wiring_under, two NMOS fingers, each terminal through 0.999 Ohm to its end
* Hand answer: drain and source 0.999/2 Ohm each, path 0.999 Ohm
.subckt wiring_under D G S VSS
X1 D__n1 G S__n1 VSS sg13_hv_nmos w=10u l=0.45u
X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u
R1 D D__n1 0.999
R2 D D__n2 0.999
R3 S S__n1 0.999
R4 S S__n2 0.999
.ends wiring_under
