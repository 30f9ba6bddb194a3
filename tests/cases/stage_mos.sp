* Three-level stage with MIM over MOS C_F
.lib {{ models }}/cornerMOShv.lib mos_tt
.temp 27

Vsupply vdd 0 {{ vdd }}
{% if probe %}
* each switch alone
* The drain is held a little off the source, so the channel current shows when the channel turns off and on.
{% for switch in switches -%}
X{{ switch.name }} {{ switch.name }}_drain {{ switch.name }}_gate {{ switch.source }} {{ switch.source }} {{ switch.model }} w={{ switch.width }}u l={{ switch.length }}u ng={{ switch.fingers }}
V{{ switch.name }}_drain {{ switch.name }}_drain 0 {{ switch.drain }}
V{{ switch.name }}_gate {{ switch.name }}_gate 0 pwl({{ switch.gate }})
{% endfor %}
.control
set numdgt=8
save all{% for switch in switches %} @n.x{{ switch.name }}.n{{ switch.model }}[ids]{% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
{% for switch in switches -%}

* {{ switch.name }}
let channel_{{ switch.name }} = abs(@n.x{{ switch.name }}.n{{ switch.model }}[ids])
meas tran conducting_{{ switch.name }} find channel_{{ switch.name }} at={{ held }}
let share_{{ switch.name }} = channel_{{ switch.name }} / conducting_{{ switch.name }}
meas tran half_off_{{ switch.name }} when share_{{ switch.name }}=0.5 fall=1
meas tran half_on_{{ switch.name }} when share_{{ switch.name }}=0.5 rise=1
let off_{{ switch.name }}_s = half_off_{{ switch.name }} - {{ turn_off }}
let on_{{ switch.name }}_s = half_on_{{ switch.name }} - {{ turn_on }}
print off_{{ switch.name }}_s
print on_{{ switch.name }}_s
{% endfor -%}
.endc
{% else %}

* switches
* Each drain has the record's wiring budget in series.
{% for switch in switches -%}
X{{ switch.name }} {{ switch.name }}_drain {{ switch.name }}_gate {{ switch.source }} {{ switch.body }} {{ switch.model }} w={{ switch.width }}u l={{ switch.length }}u ng={{ switch.fingers }}
R{{ switch.name }}_wiring {{ switch.drain }} {{ switch.name }}_drain {{ switch.wiring }}
{% endfor %}
* rail gates
Vp1_gate p1_gate 0 pwl({{ gates.p1 }}) r=0
Vn1_gate n1_gate 0 pwl({{ gates.n1 }}) r=0

* flying-domain gates
* Ideal floating sources, so C_F gives no charge to the inner gates.
Vp2_drive p2_drive 0 pwl({{ gates.p2 }}) r=0
Ep2_gate p2_source cft 0 p2_drive 1
Vp2_gate p2_source p2_gate 0
Vn2_drive n2_drive 0 pwl({{ gates.n2 }}) r=0
En2_gate n2_source cfb n2_drive 0 1
Vn2_gate n2_source n2_gate 0

* flying-domain draw
* The inner drivers' charge, which the record's trim returns, is taken out of C_F at each B edge.
* ngspice takes no r= on a current source's pwl, so a repeating wave of 1 V to the ampere drives it.
Vflying_wave flying_wave 0 pwl({{ draw }}) r=0
Gflying cft flying_draw flying_wave 0 1
Vflying flying_draw cfb 0

* flying capacitor and parasitics
Cflying cft cfb {{ flying }} ic={{ vcf }}
{% if junction -%}
Cjunction cft 0 {{ junction }}
{% endif -%}
* P2's n-well and N2's isolation well over the substrate, which the model counts on CFT and
* the kit's device models leave out.
Cwells cft 0 {{ wells }}
Cbottom cfb 0 {{ bottom_plate }}
Cpad sw 0 {{ pad }}

* inductor, output and load
* The load draws the specification's current, so V_OUT settles where the record's duties put it.
Linductor sw sense {{ inductance }} ic={{ current }}
Vsense sense out 0
Coutput out 0 {{ output_capacitance }}
Iload out 0 {{ load }}
.ic v(cft)={{ start.cft }} v(cfb)={{ start.cfb }} v(sw)={{ start.sw }} v(out)={{ vout }}

.control
set numdgt=8
set wr_singlescale
set wr_vecnames
save v(cft) v(cfb) v(sw) v(out) i(vsense) i(vsupply) v(p1_gate) i(vp1_gate) v(n1_gate) i(vn1_gate) v(p2_gate) i(vp2_gate) v(n2_gate) i(vn2_gate) i(vflying){% for switch in switches %} v({{ switch.name }}_drain) @r{{ switch.name }}_wiring[i]{% endfor %}

tran {{ step }} {{ stop }} {{ store }} {{ step }} uic
wrdata {{ table }} v(cft) v(cfb) v(sw) v(out) i(vsense) i(vsupply) v(p1_gate) i(vp1_gate) v(n1_gate) i(vn1_gate) v(p2_gate) i(vp2_gate) v(n2_gate) i(vn2_gate) i(vflying){% for switch in switches %} v({{ switch.name }}_drain) @r{{ switch.name }}_wiring[i]{% endfor %}

.endc
{% endif -%}
.end
