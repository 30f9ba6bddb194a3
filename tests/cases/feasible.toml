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
# cap_cmim alone (mim), or cap_cmim over hv PMOS capacitors (mim_mos)
technology = "mim"

[switches]
nmos_finger_um = 10.0
pmos_finger_um = 20.0
# the router's budget of wiring against channel resistance
wiring_fraction = 0.10

# External inductor. With soft edges L is the largest that reverses the current before every
# rising edge; with hard edges it is sized for a peak-to-peak ripple of this fraction of the load,
# and choose takes the better of the two by the loss model.
[inductor]
edges = "choose"
hard_ripple_fraction = 0.2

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
# At a hard edge the incoming switch turns on when the outgoing gate crosses its threshold. This
# is the delay from that crossing to the incoming channel, a target for the driver until the
# driver bench measures it.
takeover_ps = 100.0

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
# Bounding boxes of the drawn driver, pre-charge and divider at the first point (width, height),
# and their Activ together (18,452, 2,544 and 203 um2), measured on the cells of make gds. The
# floorplan of bhips_stage around them is in bhips/area.py.
driver_box_um = [954.8, 161.8]
precharge_box_um = [245.8, 231.9]
divider_box_um = [63.6, 107.3]
blocks_activ_um2 = 21200.0
# share of the stage's extent that Activ may cover (AFil.g1 allows 0.55)
activ_budget = 0.55

[sweep]
f_min_mhz = 200.0
f_max_mhz = 400.0
f_step_mhz = 50.0

# On-chip hv NMOS decoupling from VDD to VSS, sized against drive.bounce_mv by bhips/decoupling.py
[decoupling]
# each bond wire of the power bench, in series with board.bond_wire_ohm
bond_wire_nh = 1.0
# sg13_hv_nmos with the gate at 3.3 V, small-signal at tt: gate area, and the edges per um of width
gate_ff_um2 = 4.37
edge_ff_um = 0.64
# ss holds 4.3 % less than tt; every corner but tt is taken this far under
corner_spread = 0.05
# channel sheet resistance at V_GS = VDD, the highest of the corners (ss, 125 C)
channel_ohm_sq = 5120.0
# P1's gate is charged from VDD as P1 turns on and N1's as P1 turns off, and the drivers' own
# stages switch at both edges, so each PWM_A edge takes about half of their charge a period
driver_share = 0.5
# time over which the drivers take it, the turn-off that their last stages are sized for
driver_draw_ps = 150.0
# the capacitor's series resistance against the loop's
resistance_share = 0.25
