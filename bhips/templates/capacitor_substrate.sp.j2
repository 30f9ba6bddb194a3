* {{ plan.cell }}, the plates' charge into the substrate, {{ view }} netlist without its capacitors
.lib {{ models }}/cornerDIO.lib dio_{{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}

* the plates {{ vcf }} V apart, both moved by VDD/2 as an outer switch moves them
Vtop top 0 pwl(0 {{ vcf }} {{ delay_ns }}n {{ vcf }} {{ delay_ns + ramp_ns }}n {{ vcf + swing }})
Vbottom bottom 0 pwl(0 0 {{ delay_ns }}n 0 {{ delay_ns + ramp_ns }}n {{ swing }})
X1 top bottom {{ plan.cell }}

* the n-well's junction to the substrate, as drawn; Magic extracts none
Xwell top 0 ddnwpsub ab={{ well.area_um2 }}p pb={{ well.perimeter_um }}u

.control
tran {{ step_ps }}p {{ delay_ns + ramp_ns + hold_ns }}n
let top_charge = integ(-i(vtop))
let bottom_charge = integ(-i(vbottom))
let junction_pf = top_charge[length(top_charge) - 1] / {{ swing }} * 1e12
let bottom_pf = bottom_charge[length(bottom_charge) - 1] / {{ swing }} * 1e12
print junction_pf
print bottom_pf
.endc
.end
