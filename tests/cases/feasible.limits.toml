# Test limits of a feasible stage
# The corners of the specification with a looser efficiency limit, so that some points of a small sweep
# meet every row. For the optimiser's tests only.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 3.135
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.465
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "efficiency"
figure = "power.efficiency_pct"
min = 25
unit = "%"
at = {vout = [1.2, 2.4]}
about = "30 mA load"

[[spec]]
name = "cf_ripple"
figure = "power.vcf_ripple_mv"
max = 300
unit = "mV"
at = {vout = [1.2, 2.4]}
about = "30 mA load"

[[spec]]
name = "vds_peak"
figure = "power.vds_peak_v"
max = 2.2
unit = "V"
at = {vout = [1.2, 2.4]}
about = "30 mA load"

[[spec]]
name = "stage_area"
figure = "bhips_stage.area_um2"
max = 1.2e6
unit = "um2"
