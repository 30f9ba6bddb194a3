* bhips_cf with its MIM units only
.subckt bhips_cf CFT CFB
X0 CFT CFB cap_cmim l=75u w=75u
.ends bhips_cf
