* bhips_cf with a line the check cannot read
.subckt bhips_cf CFT CFB
X0 CFT CFB CFT CFT sg13_hv_pmos w=10u l=5u
M1 CFT CFB CFT CFT pmos_nokit w=10u l=5u
.ends bhips_cf
