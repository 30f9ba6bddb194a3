* {{ plan.cell }}, series resistance of the MOS part, {{ view }} netlist without the MIM units
.lib {{ models }}/cornerMOShv.lib mos_{{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}

Vtop top 0 dc {{ vcf }} ac 1
Vbottom bottom 0 dc 0
X1 top bottom {{ plan.cell }}

.control
ac lin 1 {{ frequency }} {{ frequency }}
let impedance = 1 / (-i(vtop))
let esr_ohm = real(impedance)
let mos_pf = -1 / (2 * pi * {{ frequency }} * imag(impedance)) * 1e12
print esr_ohm
print mos_pf
.endc
.end
