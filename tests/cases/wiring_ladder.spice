* wiring_ladder, three PMOS fingers on a drain ladder and a source ladder
* Hand answer: drain 20/9 Ohm, source 14/9 Ohm, path 34/9 Ohm
.subckt wiring_ladder D G S B
X1 D__n1 G S__n1 B sg13_hv_pmos w=20u l=0.4u
X2 S__n2 G D__n2 B sg13_hv_pmos w=20u l=0.4u
X3 D__n3 G S__n3 B sg13_hv_pmos w=20u l=0.4u
R1 D D__n1 1
R2 D__n1 D__n2 2
R3 D__n2 D__n3 3
R4 S S__n3 1
R5 S__n3 S__n2 1
R6 S__n2 S__n1 1
C1 D S 1.5f
C2 G B 2e-15
.ends wiring_ladder
