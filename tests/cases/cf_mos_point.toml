# The flying capacitor at the drawn MIM over MOS point of make stage-mos: 31 units of 75 um in rows
# of 12 over 200,000 um2 of MOS gate, with the band 640 um wide until the sizing writes band_width_um
[bhips_cf]
units = 31
unit_um = 75.0
columns = 12
mos_um2 = 200000.0
band_width_um = 640.0
