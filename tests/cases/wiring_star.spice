* wiring_star, three PMOS fingers on a drain star with a hub and a source star
* Hand answer: drain 0.5 + 15/9 = 13/6 Ohm, source 6/9 Ohm, path 17/6 Ohm
.subckt wiring_star D G S B
X1 D__n1 G S__n1 B sg13_hv_pmos w=20u l=0.4u
X2 D__n2 G S__n2 B sg13_hv_pmos w=20u l=0.4u
X3 D__n3 G S__n3 B sg13_hv_pmos w=20u l=0.4u
X4 D__n1 keep B B sg13_hv_pmos w=2u l=0.4u
R1 D D__hub 500m
R2 D__hub D__n1 3
R3 D__hub D__n2 6
R4 D__hub D__n3 6
R5 S S__n1 1
R6 S S__n2 2
R7 S S__n3 3
.ends wiring_star
