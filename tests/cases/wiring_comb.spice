* wiring_comb, four PMOS fingers on shared diffusions, drain and source combs with loops
.subckt wiring_comb D G S B
X1 D__d0 G S__s0 B sg13_hv_pmos w=20u l=0.4u
X2 S__s1 G D__d0 B sg13_hv_pmos w=20u l=0.4u
X3 D__d1 G S__s1 B sg13_hv_pmos w=20u l=0.4u
X4 S__s2 G D__d1 B sg13_hv_pmos w=20u l=0.4u
R1 D D__b1 0.05
R2 D__b1 D__b2 0.07
R3 D D__b2 0.3
R4 D__b1 D__d0 1.1
R5 D__b2 D__d1 0.8
R6 D__d0 D__d1 2.0
R7 S S__t1 40m
R8 S__t1 S__t2 0.06
R9 S__t2 S__t3 0.05
R10 S__t1 S__s0 1.3
R11 S__t2 S__s1 0.9
R12 S__t3 S__s2 1.6
R13 S__s0 S__s1 2.5
R14 S__t3 S__s2 0
C1 D__d0 B 3f
.ends wiring_comb
