* {{ plan.cell }} capacitance, {{ view }} netlist
.lib {{ models }}/cornerCAP.lib cap_{{ corner.cap }}
.include {{ netlist }}
.temp {{ corner.temp }}

* small signal on the top plate
Vtop top 0 dc {{ corner.vdd / 2 }} ac 1
Vbottom bottom 0 0
X1 top bottom {{ plan.cell }}

.control
ac lin 1 {{ frequency }} {{ frequency }}
let c_pf = abs(imag(i(vtop))) / (2 * pi * {{ frequency }}) * 1e12
print c_pf
.endc
.end
