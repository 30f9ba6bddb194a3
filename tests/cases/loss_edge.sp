* Hard edges of the three-level stage
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

Vsupply supply 0 {{ vdd }}

{% for edge in edges -%}
{% set copy = edge.node -%}
* edge {{ loop.index0 }}, {{ edge.label }}
* The flying capacitor holds its voltage over one edge, so it stands here as a source.
V{{ copy }}_flying {{ copy }}_cft {{ copy }}_cfb {{ vcf }}
{% for device in edge.devices -%}
X{{ device.instance }} {{ device.drain_node }} {{ device.gate_node }} {{ device.source_node }} {{ device.source_node }} {{ device.model }} w={{ device.width }}u l={{ device.length }}u ng={{ device.fingers }}
V{{ device.instance }}_gate {{ device.gate_node }} {{ device.gate_reference }} pwl({{ device.gate_wave }})
{% endfor %}
* pad, bottom plate and wells
V{{ copy }}_pad {{ copy }}_sw {{ copy }}_pad 0
C{{ copy }}_pad {{ copy }}_pad 0 {{ pad }}
V{{ copy }}_bottom {{ copy }}_cfb {{ copy }}_bottom 0
C{{ copy }}_bottom {{ copy }}_bottom 0 {{ bottom_plate }}
V{{ copy }}_well {{ copy }}_cft {{ copy }}_well 0
C{{ copy }}_well {{ copy }}_well 0 {{ well }}

* partly swung level
.ic v({{ copy }}_sw)={{ edge.start }}

{% endfor -%}
.control
set numdgt=8
save all{% for edge in edges %}{% for device in edge.devices %} @n.x{{ device.instance }}.n{{ device.model }}[ids]{% endfor %}{% endfor %}

tran 0.5p {{ stop }} 0 1p
{% for edge in edges -%}
{% set copy = edge.node -%}

* edge {{ loop.index0 }}, parts charged from the rail
{% for part, terminal in (("pad", "sw"), ("bottom", "cfb"), ("well", "cft")) -%}
meas tran charge_{{ part }}_{{ copy }} integ i(v{{ copy }}_{{ part }}) from={{ turn_on }} to={{ settled }}
let power_{{ part }}_{{ copy }} = v({{ copy }}_{{ terminal }}) * i(v{{ copy }}_{{ part }})
meas tran work_{{ part }}_{{ copy }} integ power_{{ part }}_{{ copy }} from={{ turn_on }} to={{ settled }}
meas tran final_{{ part }}_{{ copy }} find v({{ copy }}_{{ terminal }}) at={{ settled }}
let {{ part }}_{{ copy }}_j = final_{{ part }}_{{ copy }} * charge_{{ part }}_{{ copy }} - work_{{ part }}_{{ copy }}
{% endfor %}
* edge {{ loop.index0 }}, heat in the channels
* PSP gives the current of a PMOS positive from source to drain, so its power takes the other sign.
{% for device in edge.devices -%}
let channel_{{ device.instance }} = {{ device.sign }} * ({{ device.drain }} - {{ device.source }}) * @n.x{{ device.instance }}.n{{ device.model }}[ids]
meas tran heat_{{ device.instance }} integ channel_{{ device.instance }} from={{ turn_on }} to={{ settled }}
{% endfor -%}
let channel_{{ copy }}_j = {% for device in edge.devices %}{{ "" if loop.first else " + " }}heat_{{ device.instance }}{% endfor %}

let gap_{{ copy }} = {{ edge.watch }} - {{ edge.reference }}
meas tran unswung_{{ copy }} find gap_{{ copy }} at={{ turn_on }}
print pad_{{ copy }}_j bottom_{{ copy }}_j well_{{ copy }}_j channel_{{ copy }}_j
{% endfor %}
* terms
let pad_j = {% for edge in edges %}{{ "" if loop.first else " + " }}pad_{{ edge.node }}_j{% endfor %}

let bottom_plate_j = {% for edge in edges %}{{ "" if loop.first else " + " }}bottom_{{ edge.node }}_j{% endfor %}

let hard_edge_j = {% for edge in edges %}{{ "" if loop.first else " + " }}channel_{{ edge.node }}_j{% endfor %} - pad_j - bottom_plate_j
print pad_j
print bottom_plate_j
print hard_edge_j
.endc
.end
