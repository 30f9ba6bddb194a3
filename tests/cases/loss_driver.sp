* Tapered drivers of the four switches
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

{% for chain in chains -%}
{% set name = chain.name -%}
* {{ name }} chain from {{ chain.supply }} V
V{{ name }}_supply {{ name }}_supply 0 {{ chain.supply }}
V{{ name }}_input {{ name }}_stage0 0 pulse(0 {{ chain.supply }} 0 {{ edge }} {{ edge }} {{ width }} {{ period }})
{% for stage in chain.stages -%}
X{{ name }}_n{{ loop.index0 }} {{ name }}_stage{{ loop.index }} {{ name }}_stage{{ loop.index0 }} 0 0 sg13_hv_nmos w={{ stage.nmos.width }}u l={{ lengths.nmos }}u ng={{ stage.nmos.fingers }}
X{{ name }}_p{{ loop.index0 }} {{ name }}_stage{{ loop.index }} {{ name }}_stage{{ loop.index0 }} {{ name }}_supply {{ name }}_supply sg13_hv_pmos w={{ stage.pmos.width }}u l={{ lengths.pmos }}u ng={{ stage.pmos.fingers }}
{% endfor -%}
V{{ name }}_probe {{ name }}_stage{{ chain.stages | length }} {{ name }}_gate 0
X{{ name }}_switch {{ chain.rest }} {{ name }}_gate {{ chain.rest }} {{ chain.rest }} {{ chain.model }} w={{ chain.width }}u l={{ chain.length }}u ng={{ chain.fingers }}

{% endfor -%}
.control
set numdgt=8
tran 1p {{ stop }} 0 5p
{% for chain in chains -%}
{% set name = chain.name -%}
* energy drawn by the chain
let supply_{{ name }} = -v({{ name }}_supply) * i(v{{ name }}_supply) - v({{ name }}_stage0) * i(v{{ name }}_input)
meas tran drawn_{{ name }} integ supply_{{ name }} from={{ start }} to={{ stop }}
* The switch gate takes half the charge that passes the probe in a period, and takes it from the chain's supply.
let charge_{{ name }} = abs(i(v{{ name }}_probe))
meas tran moved_{{ name }} integ charge_{{ name }} from={{ start }} to={{ stop }}
let gate_{{ name }}_j = moved_{{ name }} / 2 * {{ chain.supply }}
let overhead_{{ name }}_j = drawn_{{ name }} - gate_{{ name }}_j
print gate_{{ name }}_j overhead_{{ name }}_j
{% endfor -%}
* terms
let driver_w = ({% for chain in chains %}{{ "" if loop.first else " + " }}overhead_{{ chain.name }}_j{% endfor %}) / ({{ stop }} - {{ start }})
let gate_w = ({% for chain in chains %}{{ "" if loop.first else " + " }}gate_{{ chain.name }}_j{% endfor %}) / ({{ stop }} - {{ start }})
print driver_w
print gate_w
.endc
.end
