* bhips_stage in small with no node named VSS, so the source end of N1 is missing
.subckt bhips_stage VDD VSS SW CFT CFB GP1 GP2 GN1 GN2
X1 CFT__p1a GP1__label5xt0 VDD__p1a VDD__label0xt0 sg13_hv_pmos w=20u l=0.4u
X2 VDD__p1b GP1__label5xt0 CFT__p1b VDD__label0xt0 sg13_hv_pmos w=20u l=0.4u
X3 sense GP1__label5xt1 VDD__label0xt0 VDD__label0xt0 sg13_hv_pmos w=2u l=0.4u
X4 SW__p2a GP2__label6xt0 CFT__p2a CFT__label3xt0 sg13_hv_pmos w=20u l=0.4u
X5 SW__p2b GP2__label6xt0 CFT__p2b CFT__label3xt0 sg13_hv_pmos w=20u l=0.4u
X6 SW__n2a GN2__label8xt0 CFB__n2a CFB__label4xt0 sg13_hv_nmos w=10u l=0.45u
X7 CFB__n2b GN2__label8xt0 SW__n2b CFB__label4xt0 sg13_hv_nmos w=10u l=0.45u
X8 CFB__n1a GN1__label7xt0 VSS__n1a VSS__label1xt0 sg13_hv_nmos w=10u l=0.45u
X9 CFB__n1b GN1__label7xt0 VSS__n1b VSS__label1xt0 sg13_hv_nmos w=10u l=0.45u
X10 CFT__label3xt9 mid VSS__label1xt2 rppd l=57.7u w=0.5u b=0 postsim=1
R1 CFT CFT__p1a 0.2
R2 CFT CFT__p1b 0.2
R3 VDD VDD__p1a 0.4
R4 VDD VDD__p1b 0.4
R5 SW SW__p2a 0.1
R6 SW SW__p2b 0.3
R7 CFT CFT__p2a 0.2
R8 CFT CFT__p2b 0.2
R9 SW SW__n2a 0.2
R10 SW SW__n2b 0.2
R11 CFB CFB__n2a 0.6
R12 CFB CFB__n2b 0.2
R13 CFB CFB__n1a 0.4
R14 CFB CFB__n1b 0.4
R15 VSS__pin VSS__n1a 0.2
R16 VSS__pin VSS__n1b 0.2
R17 CFT CFT__label3xt9 1.5
R18 VSS__pin VSS__label1xt2 2.5
C1 CFT CFB 262p
.ends bhips_stage
