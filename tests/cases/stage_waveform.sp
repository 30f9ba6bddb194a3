* Three-level stage waveform
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerCAP.lib cap_typ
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
Voutput out 0 {{ vout }}

* switches
* Each drain has the router's wiring budget in series, as the model's path resistance does.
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
Ep2_gate p2_gate cft 0 p2_drive 1
Vn2_drive n2_drive 0 pwl({{ gates.n2 }}) r=0
En2_gate n2_gate cfb n2_drive 0 1

* flying capacitor and inductor
Cflying cft cfb {{ flying }} ic={{ vcf }}
Linductor sw sense {{ inductance }} ic={{ current }}
Vsense sense out 0
.ic v(cft)={{ start.cft }} v(cfb)={{ start.cfb }} v(sw)={{ start.sw }}

.control
set numdgt=8
save v(cft) v(cfb) v(sw) i(vsense)
tran {{ step }} {{ stop }} {{ store }} {{ step }} uic
let flying = v(cft) - v(cfb)

* last period
meas tran inductor_mean avg i(vsense) from={{ window }} to={{ stop }}
meas tran inductor_peak max i(vsense) from={{ window }} to={{ stop }}
meas tran inductor_valley min i(vsense) from={{ window }} to={{ stop }}
meas tran flying_high max flying from={{ window }} to={{ stop }}
meas tran flying_low min flying from={{ window }} to={{ stop }}
meas tran flying_mean avg flying from={{ window }} to={{ stop }}
let mean_a = inductor_mean
let peak_a = inductor_peak
let valley_a = inductor_valley
let swing_v = flying_high - flying_low
let vcf_mean_v = flying_mean
print mean_a
print peak_a
print valley_a
print swing_v
print vcf_mean_v

* turning point of the current at each edge
{% for edge in edges -%}
meas tran inductor_{{ edge.name }} {{ edge.extreme }} i(vsense) from={{ edge.early }} to={{ edge.late }}
let edge_{{ edge.name }}_a = inductor_{{ edge.name }}
print edge_{{ edge.name }}_a
{% endfor %}
* period before
meas tran inductor_before find i(vsense) at={{ window_before }}
meas tran inductor_start find i(vsense) at={{ window }}
meas tran flying_before avg flying from={{ window_before }} to={{ window }}
let drift_a = inductor_start - inductor_before
let drift_v = flying_mean - flying_before
print drift_a
print drift_v
.endc
{% endif -%}
.end
