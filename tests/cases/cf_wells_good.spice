* bhips_cf as signoff extracts it: pieces of each plate joined by wire resistors
.subckt bhips_cf CFT CFB
X0 CFT__label0xt1 CFB__label1xt1 CFT__label0xt2 CFT__label0xt3 sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=5u pre_layout=0
X1 CFT__label0xt2 CFB__label1xt2 CFT__label0xt2 CFT__label0xt3 sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=5u pre_layout=0
X2 CFT__label0xt4 CFB__label1xt1 cap_cmim l=40u w=40u
R0 CFT CFT__label0xt1 0.012
R1 CFT__label0xt1 CFT__label0xt2 0.5
R2 CFT__label0xt2 CFT__label0xt3 0.2
R3 CFT CFT__label0xt4 1.5m
R4 CFB CFB__label1xt1 0.03
R5 CFB__label1xt1 CFB__label1xt2 0.4
Cw0 CFB__label1xt1 CFT__label0xt4 5.37345e-13
Cw1 CFB__label1xt1 untied_substrate 4.15783e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends bhips_cf
