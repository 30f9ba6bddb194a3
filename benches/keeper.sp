bhips_precharge keeper bench

* for a run by hand; signoff sets the corner's vdd after it
.param vdd=3.3
* EN rises with the keeper on and D at 0; benches/keeper_hold.sp holds V_CF while the drivers
* switch, from the same netlist with hold=1
.param hold=0 fsw=450e6 duty=0.364 cycles=40 start=2n
.param period={1/fsw} ton={duty/fsw}
* The hold run's operating point draws the stage record's 18 mA from CFT to CFB, so the keeper
* starts near its working point. The bench's draw stops when the drivers start.
.param preset={hold ? 18m : 0}

* Gear, because the trapezoidal rule rings on the bond wires at a hard edge. KLU, because the
* extracted cells run several times faster with it.
.options method=gear rshunt=1e10 klu
* The operating point needs gmin stepping and a start for V_CF, because plain Newton fails on the driver.
.options noopiter
.ic v(cft)={vdd / 2} v(cfb)=0

* supply through 1 nH and 0.1 Ohm bond wires, with 2 nF of decoupling as the driver bench
Vsupply vdd_board 0 {vdd}
Lbond_vdd vdd_board vdd_wire 1n
Rbond_vdd vdd_wire vdd 0.1
Cdecoupling vdd decoupling 2n
Rdecoupling decoupling 0 0.5

* stage with no inductor, so no load current flows
XP1 cft gp1 vdd vdd bhips_psw
XP2 sw gp2 cft cft bhips_psw_inner
XN2 sw gn2 cfb cfb cft bhips_nsw_iso
XN1 cfb gn1 0 0 bhips_nsw
XCF cft cfb bhips_cf
Xdriver pwm_a pwm_b en sw cft_driver cfb gp1 gn1 gp2 gn2 vdd 0 bhips_driver
Vdriver_cft cft cft_driver 0
Xdivider vdd 0 vref bhips_divider
Xprecharge vdd 0 en vdd vref cft cfb bhips_precharge
Cpad sw 0 2p
Ipreset cft cfb PWL(0 {preset} {start} {preset} {start + 50p} 0)

* controller stand-in, the pre-charge holding V_CF at the operating point of the first run
Ven en 0 PWL(0 {hold ? vdd : 0} {start} {hold ? vdd : 0} {start + 50p} {vdd})
Vpwm_a pwm_a 0 PULSE(0 {hold ? vdd : 0} {start} 50p 50p {ton} {period} {cycles})
Vpwm_b pwm_b 0 PULSE(0 {hold ? vdd : 0} {start + period / 2} 50p 50p {ton} {period} {cycles})

.control
* D at 0 for 1.5 us after EN rises
tran 1n 1.5u 0 20n
let p1_vds = abs(v(vdd) - v(cft))
let p2_vds = abs(v(cft) - v(sw))
let n2_vds = abs(v(sw) - v(cfb))
let n1_vds = abs(v(cfb))
meas tran p1_peak max p1_vds
meas tran p2_peak max p2_vds
meas tran n2_peak max n2_vds
meas tran n1_peak max n1_vds
let vds_d0_v = p1_peak
if p2_peak > vds_d0_v
  let vds_d0_v = p2_peak
end
if n2_peak > vds_d0_v
  let vds_d0_v = n2_peak
end
if n1_peak > vds_d0_v
  let vds_d0_v = n1_peak
end
print vds_d0_v
.endc
.end
