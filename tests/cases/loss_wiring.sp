* Wiring in series with the four switches
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

{% for switch in switches -%}
* {{ switch.name }}
R{{ switch.name }} {{ switch.name }}_drain 0 {{ switch.wiring }}
V{{ switch.name }}_sense {{ switch.name }}_load {{ switch.name }}_drain 0
I{{ switch.name }} 0 {{ switch.name }}_load pwl({% for time, current in switch.points %} {{ time }} {{ current }}{% endfor %})

{% endfor -%}
.control
set numdgt=8
tran 1p {{ period }} 0 2p
{% for switch in switches -%}
let power_{{ switch.name }} = v({{ switch.name }}_drain) * i(v{{ switch.name }}_sense)
meas tran energy_{{ switch.name }} integ power_{{ switch.name }} from=0 to={{ period }}
{% endfor -%}
let wiring_w = ({% for switch in switches %}{{ "" if loop.first else " + " }}energy_{{ switch.name }}{% endfor %}) / {{ period }}
print wiring_w
.endc
.end
