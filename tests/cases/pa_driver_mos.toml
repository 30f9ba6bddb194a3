# PA driver stage, C_F of MIM over MOS
# Design targets of the three-level stage. The limits themselves are read from the
# specification named under [limits]; this file holds only margins against them.

[limits]
file = "signoff/bhips.limits.toml"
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
columns = 12
# Metal5 plate to substrate, from the extracted wiring of bhips_cf (1.83 pF on 262 pF)
bottom_plate_fraction = 0.007
# the power bench's settle check voids a run whose V_CF is over 50 mV off
vcf_offset_mv = 50.0
# cap_cmim alone (mim), or cap_cmim over hv PMOS capacitors (mim_mos)
technology = "mim_mos"

# hv PMOS capacitors of C_F, n-well, source and drain on CFT and gate on CFB, under the MIM units
# and beside them
[mos_capacitor]
# gate area of each step of the sweep, and the most tried
step_um2 = 40000.0
most_um2 = 400000.0
# Activ over the array's drawn area, under the 65 % that AFil.g3 allows in any 800 um window,
# and gate over Activ for fingers 10 um long
activ_fraction = 0.64
gate_per_activ = 0.91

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
# Measured on bhips_driver by the driver bench at tt (bhips bench driver --corner tt --view
# schematic) at 300 MHz, 31 units, P1 2000, P2 4300, N1 630 and N2 1920 um, at 1.2 V. The rail
# drivers took 187.8 pJ a period from VDD against 52.1 pJ of P1 and N1 gate energy, and the
# flying drivers 70.0 pJ from CFT against 26.7 pJ of P2 and N2 gate energy, so they spend 2.60
# and 1.62 times the gate energy again. The standing current, 7 uA in the static states of
# tests/test_driver.py, is 23 uW. The detector delay is the mean time a node spent more than
# 0.3 V past its rail over the eight edges of the tt runs.
# The driver of this point is to spend at most 30 % of the gate energy again, rail and flying
# alike. These are targets until its driver bench measures them; the drawn driver of the first
# point spends 2.60 and 1.62 times.
overhead_fraction = 0.30
flying_overhead_fraction = 0.30
fixed_energy_pj = 0.0
static_uw = 23.0
detector_delay_ps = 124.0
# longest dead time in which the inductor current may swing a node
transition_ps = 250.0
# least reversed current before a rising edge
reversal_ma = 5.0
# node excursion past the rail that the V_DS detector must hold, and the stage's
# decoupling target for VDD
excursion_mv = 100.0
# A bounce of 150 mV leaves room for the decoupling. The current steps of the soft edges need
# more than the area row leaves at 100 mV.
bounce_mv = 150.0
# The trim of the duties returns the inner drivers' charge, and the keeper, armed on its small
# bias, takes over where the trim would pass its limit.
flying_supply = "inductor"
# charge that may pass rail to rail through both switches of a pair at one edge, in the
# driver bench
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
# Bounding boxes of the drawn driver, pre-charge and divider (width, height), and their Activ
# together (18,452, 2,544 and 203 um2 at the first point), measured on the cells of make gds. The
# pre-charge is the one drawn from this specification's 60 MHz point, with its resistors for 10 us
# on 1149 pF. The driver is the first point's, because today's driver grows to 1624 um at this
# point's widths and the next driver is to be designed for it. The floorplan of bhips_stage around
# them is in bhips/area.py.
driver_box_um = [954.8, 161.8]
precharge_box_um = [224.6, 154.2]
divider_box_um = [63.6, 107.3]
blocks_activ_um2 = 21200.0
# share of the stage's extent that Activ may cover (AFil.g1 allows 0.55)
activ_budget = 0.55

[sweep]
f_min_mhz = 20.0
f_max_mhz = 250.0
f_step_mhz = 10.0

# VDD/2 reference of rppd units, two equal legs in a common-centroid array
[divider]
# units in each leg, an even count for the two rows
units = 24
# wide enough that the kit's mismatch puts the 3 sigma ratio error near half the locked limit
unit_w_um = 1.3
# current aimed at in the worst corner, under board.divider_ua
idd_ua = 8.5
# distance kept from the locked divider_ratio limit
ratio_margin_pct = 0.1
# VREF load, the keeper buffer's and the later sensor's inputs with their wiring
load_pf = 1.0

[precharge]
# supply ramp with EN low, and how far V_CF may trail VDD/2 at its end
ramp_us = 100.0
error_pct = 12.0
# A time constant of 10 us on C_F keeps the pre-charge's draw with EN low near 0.3 mA. V_CF then
# trails VDD/2 by about 10 % at the end of the ramp, where P1 blocks about 1.8 V.
time_constant_us = 10.0
resistor_w_um = 2.0
# switch on-resistance against the pre-charge resistor
switch_share = 0.05

[keeper]
# bias from an rppd into an NMOS diode, about 1.04 V at tt
bias_ua = 10.0
bias_vgs_v = 1.04
# output device over its mirror's diode
mirror_ratio = 100
# clamp above the inner drivers' worst-corner draw
clamp_margin = 0.35
sense_kohm = 60.0
sense_switch_um = 20.0
# V_CF held this close to VREF while the drivers switch
hold_mv = 100.0
# the keeper's own draw from VDD while it returns 18 mA, an operating point of the schematic at tt
standing_ua = 727.0
# The keeper's draw from VDD while armed and idle after soft start, an operating point of the
# schematic with C_F on its own (542, 452 and 650 uA at tt, ss and ff), and the largest trim of
# the duties (half their difference) before it takes over the flying domain.
# a target for the keeper at this point, whose clamp needs a tenth of the first point's; the drawn
# keeper draws 542 to 650 uA armed
armed_ua = 50.0
trim_limit = 0.05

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
