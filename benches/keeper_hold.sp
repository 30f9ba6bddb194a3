bhips_precharge keeper hold bench

* for a run by hand; signoff sets the corner's vdd after it
.param vdd=3.3
* the drivers switch at 450 MHz with no load current; benches/keeper.sp is the same netlist with
* hold=0, EN rising with D at 0
.param hold=1 fsw=450e6 duty=0.364 cycles=40 start=2n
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
* drivers switching, mean V_CF over the last ten periods against VREF
tran 10p 86n 0 50p
let vcf = v(cft) - v(cfb)
meas tran vcf_held avg vcf from=63.8n to=86n
meas tran vref_held avg v(vref) from=63.8n to=86n
meas tran driver_draw avg i(vdriver_cft) from=63.8n to=86n
meas tran vcf_low_v min vcf from=2n to=86n
let p1_vds = v(vdd) - v(cft)
meas tran p1_switching_v max p1_vds from=2n to=86n
let driver_draw_ma = driver_draw * 1e3
print driver_draw_ma
* a hold while the inner drivers draw under half the stage record's charge proves nothing, so it is void
if driver_draw_ma < 9
  echo hold_error_mv = void
else
  let hold_error_mv = (vcf_held - vref_held) * 1e3
  print hold_error_mv
end
.endc
.end
