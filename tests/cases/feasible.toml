# Feasible test stage
# Design targets of the three-level stage. The limits themselves are read from the
# specification named under [limits]; this file holds only margins against them.

[limits]
file = "tests/cases/feasible.limits.toml"
binding = ["efficiency", "cf_ripple", "vds_peak", "stage_area"]

[supply]
vdd_v = 3.3

[load]
vout_v = [1.2, 2.4]
current_ma = 30.0

# distance kept from each binding limit, in the row's unit
[margins]
efficiency = 0.0
cf_ripple = 20.0
vds_peak = 0.05
stage_area = 100000.0

[flying_capacitor]
mim_budget_um2 = 174800.0
unit_um = 75.0
columns = 8
# Metal5 plate to substrate, from the extracted wiring of bhips_cf (1.83 pF on 262 pF)
bottom_plate_fraction = 0.007
# the power bench's settle check voids a run whose V_CF is over 50 mV off
vcf_offset_mv = 50.0

[switches]
nmos_finger_um = 10.0
pmos_finger_um = 20.0
# the router's budget of wiring against channel resistance
wiring_fraction = 0.10

[drive]
# Tapered hv inverter chains of taper 4 spent 0.49 to 0.63 of the gate energy, 0.56 in
# all, in the ngspice run of tests/test_losses.py at the chosen point. Level shifters,
# detectors and their bias are estimates until the driver is drawn.
overhead_fraction = 0.56
flying_overhead_fraction = 0.56
fixed_energy_pj = 1.0
static_uw = 100.0
detector_delay_ps = 100.0
# longest dead time in which the inductor current may swing a node
transition_ps = 250.0
# least reversed current before a rising edge
reversal_ma = 5.0
# node excursion past the rail that the V_DS detector must hold, and the stage's
# decoupling target for VDD
excursion_mv = 100.0
bounce_mv = 100.0
# The inner drivers' charge is returned by the keeper from VDD, which stays on. At the widths
# that carry the zero-voltage-switching peaks, the inductor cannot return it at 2.4 V.
flying_supply = "keeper"
shoot_through_pc = 1.0

[board]
bond_wire_ohm = 0.1
# the SW pad, until it is sized
pad_capacitance_pf = 2.0
divider_ua = 10.0
# On-chip decoupling from VDD to VSS. L (I / dV)^2 with the two 1 nH bond wires, the 100 mA that
# the A falling edge stops in them and the 100 mV bounce gives 2 nF. The driver bench places it
# as a bench element until bhips_stage draws it.
decoupling_nf = 2.0

# area capacitance of the kit's deep n-well to substrate diode, taken for every
# well that moves with CFT
[parasitics]
well_ff_per_um2 = 0.070

[area]
# driver, decoupling, divider, pre-charge and routing, until they are drawn
other_um2 = 60000.0

[sweep]
f_min_mhz = 200.0
f_max_mhz = 400.0
f_step_mhz = 50.0
