* Subcircuit headers of the cells of the stage plan tests, written by hand
* Most port orders differ from the order in which the stage lists the nets, so the
* test sees that the plan takes each cell's own order.

.subckt bhips_psw_unit D G S B
.ends

.subckt bhips_psw G D B S
.ends

.subckt bhips_psw_inner D G S B
.ends

.SUBCKT bhips_nsw_iso ISO B S G D
.ENDS

.subckt bhips_nsw D G S VSS
.ends

.subckt bhips_cf CFB CFT
.ends

.subckt bhips_driver VSS VDD GN2 GP2 GN1 GP1 CFB CFT SW EN PWM_B PWM_A
.ends

.subckt bhips_divider VREF VDD VSS
.ends

.subckt bhips_precharge VDD VSS EN KEEP VREF CFT CFB
.ends

.subckt bhips_decap VSS VDD
.ends
