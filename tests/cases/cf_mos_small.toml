# A small MIM over MOS flying capacitor for the drawn-cell tests: four 40 um units in two rows over
# 12 MOS capacitors, and 4 more in a band two unit cells wide
[bhips_cf]
units = 4
unit_um = 40.0
columns = 2
mos_um2 = 8000.0
band_width_um = 120.0
current_ma = 6.0
