* {{ plan.cell }}, C_F with the top plate {{ vcf }} V above the bottom plate, {{ view }} netlist
.lib {{ models }}/cornerCAP.lib cap_{{ corner.cap }}
.lib {{ models }}/cornerMOShv.lib mos_{{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}

Vtop top 0 dc {{ vcf }} ac 1
Vbottom bottom 0 dc 0
X1 top bottom {{ plan.cell }}

.control
ac lin 1 {{ frequency }} {{ frequency }}
let c_f_pf = abs(imag(i(vbottom))) / (2 * pi * {{ frequency }}) * 1e12
print c_f_pf
.endc
.end
