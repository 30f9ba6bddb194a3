* bhips_driver static states
* The switch nodes are held by sources at the level each state leaves them, so the operating
* point shows which gates the driver holds on. The sense devices then see a finished edge.
.lib {{ models }}/cornerMOShv.lib mos_tt
.temp 27
.include {{ driver }}
.include {{ cells }}/bhips_psw.spice
.include {{ cells }}/bhips_psw_inner.spice
.include {{ cells }}/bhips_nsw.spice
.include {{ cells }}/bhips_nsw_iso.spice
.options rshunt=1e10

Vvdd vdd 0 3.3
Vcft cft 0 {{ cft }}
Vcfb cfb 0 {{ cfb }}
Vsw sw 0 {{ sw }}
Vpwm_a pwm_a 0 {{ pwm_a }}
Vpwm_b pwm_b 0 {{ pwm_b }}
Ven en 0 {{ en }}

Xdriver pwm_a pwm_b en sw cft cfb gp1 gn1 gp2 gn2 vdd 0 bhips_driver
XP1 cft gp1 vdd vdd bhips_psw
XP2 sw gp2 cft cft bhips_psw_inner
XN1 cfb gn1 0 0 bhips_nsw
XN2 sw gn2 cfb cfb cft bhips_nsw_iso

.control
op
print v(gp1) v(gn1) v(gp2) v(gn2) i(vvdd) i(vcft)
quit
.endc
.end
