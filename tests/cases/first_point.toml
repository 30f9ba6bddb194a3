# First sized point
# The design that bhips_stage and its cells are drawn at: the optimiser's choice for pa_driver.toml
# before the C_F of MIM over MOS. L follows the specification's edge policy.
frequency_mhz = 450.0
cf_units = 31
cf_mos_um2 = 0.0

[widths_um]
P1 = 1440.0
P2 = 3920.0
N1 = 500.0
N2 = 1960.0
