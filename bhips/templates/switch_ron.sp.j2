* {{ plan.cell }} on-resistance, {{ view }} netlist
.lib {{ models }}/cornerMOShv.lib mos_{{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}

* drive and bias
{% if plan.device == "sg13_hv_nmos" -%}
Vgate gate 0 {{ corner.vdd }}
Vdrain drain 0 {{ probe }}
Vsource source 0 0
{% else -%}
Vgate gate 0 0
Vdrain drain 0 {{ corner.vdd - probe }}
Vsource source 0 {{ corner.vdd }}
{% endif -%}
{% if plan.isolated -%}
Visolation isolation 0 {{ corner.vdd }}
{% endif -%}
X1 {% for role in roles %}{{ nodes[role] }} {% endfor %}{{ plan.cell }}

.control
op
let ron_ohm = {{ probe }} / abs(i(vdrain))
print ron_ohm
.endc
.end
