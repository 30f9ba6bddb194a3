* Gate capacitance along V_GS
.lib {{ models }}/cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}

{% for device in devices -%}
* {{ device.name }}, drain {{ device.drain }} V from the source
{% if device.kind == "pmos" -%}
V{{ device.name }}_source {{ device.name }}_source 0 {{ vdd }}
V{{ device.name }}_drain {{ device.name }}_drain 0 {{ (vdd - device.drain) | round(6) }}
V{{ device.name }}_gate {{ device.name }}_gate 0 dc {{ vdd }} ac 1
X{{ device.name }} {{ device.name }}_drain {{ device.name }}_gate {{ device.name }}_source {{ device.name }}_source {{ device.model }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.ng }}
{% else -%}
V{{ device.name }}_drain {{ device.name }}_drain 0 {{ device.drain }}
V{{ device.name }}_gate {{ device.name }}_gate 0 dc 0 ac 1
X{{ device.name }} {{ device.name }}_drain {{ device.name }}_gate 0 0 {{ device.model }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.ng }}
{% endif %}
{% endfor -%}
.control
set numdgt=8
compose levels values {{ levels | join(" ") }}
let points = length(levels)
{% for device in devices -%}
let c_{{ device.name }} = vector(points)
{% endfor -%}
let k = 0
while k < points
{% for device in devices -%}
  alter v{{ device.name }}_gate dc = {{ vdd ~ " - " if device.kind == "pmos" else "" }}levels[k]
{% endfor -%}
  ac lin 1 {{ frequency }} {{ frequency }}
{% for device in devices -%}
  let c_{{ device.name }}[k] = abs(imag(i(v{{ device.name }}_gate))) / (2 * pi * {{ frequency }}) * 1e15 / {{ device.w_um }}
{% endfor -%}
  let k = k + 1
end
{% for device in devices -%}
{% for index in range(levels | length) -%}
print c_{{ device.name }}[{{ index }}]
{% endfor -%}
{% endfor -%}
.endc
.end
