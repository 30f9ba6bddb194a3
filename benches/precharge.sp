bhips_precharge bench

* for a run by hand; signoff sets the corner's vdd after it
.param vdd=3.3
.param ramp=100u

* Gear, because the trapezoidal rule rings on the bond wires at a hard edge. KLU, because the
* extracted cells run several times faster with it.
.options method=gear rshunt=1e10 klu

* supply ramp through 1 nH and 0.1 Ohm bond wires, with 2 nF of decoupling as the driver bench
Vsupply vdd_board 0 PWL(0 0 {ramp} {vdd})
Lbond_vdd vdd_board vdd_wire 1n
Rbond_vdd vdd_wire vdd 0.1
Cdecoupling vdd decoupling 2n
Rdecoupling decoupling 0 0.5

* Stage with EN low. The gates sit where the drivers hold them with EN low (N1 and N2 on, P1 and P2
* off), because the flying half of bhips_driver stops the run where its supply-good gate lets go.
XP1 cft vdd vdd vdd bhips_psw
XP2 sw cft cft cft bhips_psw_inner
XN2 sw cft cfb cfb cft bhips_nsw_iso
XN1 cfb vdd 0 0 bhips_nsw
XCF cft cfb bhips_cf
Xdivider vdd 0 vref bhips_divider
Xprecharge vdd 0 0 0 vref cft cfb bhips_precharge
Cpad sw 0 2p

* the cell alone with EN high and the keeper released, for its leakage
Vleak_vdd leak_vdd 0 {vdd}
Vleak_en leak_en 0 {vdd}
Vleak_keep leak_keep 0 0
Vleak_vref leak_vref 0 {vdd / 2}
Vleak_cft leak_cft 0 {vdd / 2}
Vleak_cfb leak_cfb 0 0
Xleak leak_vdd 0 leak_en leak_keep leak_vref leak_cft leak_cfb bhips_precharge

* the cell alone with the keeper on and V_CF 300 mV low, for its clamp
Vclamp_vdd clamp_vdd 0 {vdd}
Vclamp_en clamp_en 0 {vdd}
Vclamp_keep clamp_keep 0 {vdd}
Vclamp_vref clamp_vref 0 {vdd / 2}
Vclamp_cft clamp_cft 0 {vdd / 2 - 0.3}
Vclamp_cfb clamp_cfb 0 0
Xclamp clamp_vdd 0 clamp_en clamp_keep clamp_vref clamp_cft clamp_cfb bhips_precharge

.control
* leakage and clamp at the full supply
op
let leakage_ua = abs(i(vleak_vdd)) * 1e6
if abs(i(vleak_cft)) * 1e6 > leakage_ua
  let leakage_ua = abs(i(vleak_cft)) * 1e6
end
let clamp_ma = abs(i(vclamp_cft)) * 1e3
print leakage_ua
print clamp_ma

* V_CF and P1 over the ramp
tran 50n 101u 0 50n
let vcf = v(cft) - v(cfb)
meas tran vcf_end find vcf at=100u
meas tran vdd_end find v(vdd) at=100u
let vcf_error_pct = 100 * (vcf_end - vdd_end / 2) / (vdd_end / 2)
print vcf_error_pct
let p1_vds = v(vdd) - v(cft)
meas tran p1_vds_v max p1_vds from=0 to=101u
.endc
.end
