* Third-quadrant conduction at the edges
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

* The switch is off with gate, source and body at ground, and the edge current is forced backwards through it.
{% for edge in edges -%}
* edge {{ loop.index0 }}, {{ edge.label }}
X{{ edge.node }} {{ edge.node }}_drain 0 0 0 {{ edge.model }} w={{ edge.width }}u l={{ edge.length }}u ng={{ edge.fingers }}
V{{ edge.node }}_sense {{ edge.node }}_drain {{ edge.node }}_force 0
I{{ edge.node }} {{ edge.terminals }} pulse(0 {{ edge.current }} {{ start }} {{ ramp }} {{ ramp }} {{ edge.duration - ramp }} 1)

{% endfor -%}
.control
set numdgt=8
tran 0.2p {{ stop }} 0 0.5p
{% for edge in edges -%}
let power_{{ edge.node }} = -v({{ edge.node }}_drain) * i(v{{ edge.node }}_sense)
meas tran energy_{{ edge.node }} integ power_{{ edge.node }} from={{ start }} to={{ start + edge.duration + ramp }}
meas tran drop_{{ edge.node }} find v({{ edge.node }}_drain) at={{ start + edge.duration }}
print energy_{{ edge.node }}
{% endfor -%}
let diode_j = {% for edge in edges %}{{ "" if loop.first else " + " }}energy_{{ edge.node }}{% endfor %}

print diode_j
.endc
.end
