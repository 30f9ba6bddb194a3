* Conduction of the four switches
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

* Each switch has its source at ground and carries its share of the inductor current from source to drain.
{% for switch in switches -%}
* {{ switch.name }}
V{{ switch.name }}_gate {{ switch.name }}_gate 0 {{ switch.gate }}
X{{ switch.name }} {{ switch.name }}_drain {{ switch.name }}_gate 0 0 {{ switch.model }} w={{ switch.width }}u l={{ switch.length }}u ng={{ switch.fingers }}
V{{ switch.name }}_sense {{ switch.name }}_drain {{ switch.name }}_load 0
I{{ switch.name }} {{ switch.name }}_load 0 pwl({% for time, current in switch.points %} {{ time }} {{ current }}{% endfor %})

{% endfor -%}
.control
set numdgt=8
tran 1p {{ period }} 0 2p
{% for switch in switches -%}
let power_{{ switch.name }} = -v({{ switch.name }}_drain) * i(v{{ switch.name }}_sense)
meas tran energy_{{ switch.name }} integ power_{{ switch.name }} from=0 to={{ period }}
let conduction_{{ switch.name }}_w = energy_{{ switch.name }} / {{ period }}
print conduction_{{ switch.name }}_w
let peak_{{ switch.name }}_v = vecmax(abs(v({{ switch.name }}_drain)))
print peak_{{ switch.name }}_v
{% endfor -%}
let conduction_w = ({% for switch in switches %}{{ "" if loop.first else " + " }}energy_{{ switch.name }}{% endfor %}) / {{ period }}
print conduction_w
.endc
.end
