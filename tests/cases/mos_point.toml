# MIM over MOS point
# The optimiser's choice for pa_driver_mos.toml (make stage-mos), for the tests that size a fixed
# point of that specification quickly. L follows the specification's edge policy.
frequency_mhz = 60.0
cf_units = 31
cf_mos_um2 = 200000.0

[widths_um]
P1 = 2760.0
P2 = 5940.0
N1 = 890.0
N2 = 4830.0
