bhips_stage decoupling bench

* for a run by hand; signoff sets the corner's vdd after it
.param vdd=3.3
* The tt edge that turns P1 off at 1.2 V in build/stage.json: 71.0 mA in P1, and 1300.6 ps until
* P1 turns on again, the window of the hand figure in build/layout/bhips_decap.json.
.param current=71.0m window=1300.6p
.csparam window={window}
* EN rises, both PWM inputs rise with no current, and the current source ramps up in state (1, 1)
* over 20 ns, which moves the supply by only L dI/dt (7 mV). The bond wires then settle for 25 ns,
* more than their 20 ns decay time, before PWM_A falls.
.param enable=2n pwm=4n ramp=10n ramped=30n edge=55n

* Gear, because the trapezoidal rule rings on the bond wires at a hard edge. KLU, because the
* extracted cells run several times faster with it.
.options method=gear rshunt=1e10 klu
* The operating point needs gmin stepping and a start for V_CF, because plain Newton fails on the driver.
.options noopiter
.ic v(cft)={vdd / 2} v(cfb)=0

* supply and ground through 1 nH and 0.1 Ohm bond wires
Vsupply vdd_board 0 {vdd}
Lbond_vdd vdd_board vdd_wire 1n
Rbond_vdd vdd_wire vdd 0.1
Lbond_vss 0 vss_wire 1n
Rbond_vss vss_wire vss 0.1

* The keeper stays released, so that only the edge moves the supply.
Xstage vdd vss sw pwm_a pwm_b en vref cft cfb keep bhips_stage
Vkeep keep vss 0

* the inductor, as a current out of SW to the board's ground
Iinductor sw 0 PWL(0 0 {ramp} 0 {ramped} {current})

* EN low for the operating point, then both switches of the upper path on, then one edge of PWM_A
Ven en vss PWL(0 0 {enable} 0 {enable + 50p} {vdd})
Vpwm_b pwm_b vss PWL(0 0 {pwm} 0 {pwm + 50p} {vdd})
Vpwm_a pwm_a vss PWL(0 0 {pwm} 0 {pwm + 50p} {vdd} {edge} {vdd} {edge + 50p} 0)

.control
tran 5p 70n 0 50p

* P1 lets go when its V_DS grows by 0.2 V, and the window runs from there as in the hand model
let rail = v(vdd) - v(vss)
let p1_vds = v(vdd) - v(cft)
meas tran rail_before find rail at=54.9n
meas tran p1_vds_before find p1_vds at=54.9n
let p1_let_go = p1_vds_before + 0.2
meas tran p1_off when p1_vds=$&p1_let_go rise=1 from=55n
let window_end = p1_off + window
* a window that runs past the end of the run would be cut short, so it voids the run
if window_end > 69n
  let window_past_the_run = no_such_vector
end
let move = abs(rail - rail_before)
meas tran vdd_move max move from=55n to=$&window_end
meas tran current_before find i(vsupply) at=54.9n
let supply_ma = -current_before * 1e3
let latency_ps = (p1_off - 55n) * 1e12
let vdd_move_mv = vdd_move * 1e3
print supply_ma
print latency_ps
print vdd_move_mv
.endc
.end
