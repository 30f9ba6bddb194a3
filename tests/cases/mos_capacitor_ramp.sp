* MOS capacitor by a charge ramp
.lib {{ models }}/cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}

* n-well, source and drain on the top plate, gate on the bottom plate at 0
Vtop top 0 pwl(0 {{ low }} {{ ramp_ns }}n {{ high }})
Xcapacitor top 0 top top {{ device.model }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.ng }}

.control
set numdgt=8
tran 10p {{ 2 * ramp_ns }}n
meas tran charge integ i(vtop) from=0 to={{ 2 * ramp_ns }}n
let capacitance_ff_um2 = abs(charge) * 1e15 / ({{ high }} - {{ low }}) / ({{ device.w_um }} * {{ device.l_um }})
print capacitance_ff_um2
.endc
.end
