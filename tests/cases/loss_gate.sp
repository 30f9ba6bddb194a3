* Gate charge of the switches
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

* Drain, source and body sit at ground, as at a turn-on after a full swing.
{% for switch in switches -%}
* {{ switch.name }}
V{{ switch.name }}_drive {{ switch.name }}_drive 0 pulse(0 {{ switch.swing }} 0 {{ edge }} {{ edge }} {{ width }} {{ period }})
R{{ switch.name }} {{ switch.name }}_drive {{ switch.name }}_gate {{ resistance }}
X{{ switch.name }} 0 {{ switch.name }}_gate 0 0 {{ switch.model }} w={{ switch.width }}u l={{ switch.length }}u ng={{ switch.fingers }}

{% endfor -%}
.control
set numdgt=8
tran 1p {{ stop }} 0 5p
{% for switch in switches -%}
let power_{{ switch.name }} = -v({{ switch.name }}_drive) * i(v{{ switch.name }}_drive)
meas tran energy_{{ switch.name }} integ power_{{ switch.name }} from={{ start }} to={{ stop }}
let gate_{{ switch.name }}_w = energy_{{ switch.name }} / ({{ stop }} - {{ start }})
print gate_{{ switch.name }}_w
{% endfor -%}
let gate_w = ({% for switch in switches %}{{ "" if loop.first else " + " }}energy_{{ switch.name }}{% endfor %}) / ({{ stop }} - {{ start }})
print gate_w
.endc
.end
