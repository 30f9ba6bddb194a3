* {{ plan.cell }}, written by bhips.layout.netlist from {{ source }}
.subckt {{ plan.cell }} {{ plan.ports | join(' ') }}
{% for device in devices %}{% if device.chain is defined %}{% for segment in device.chain %}{{ segment.instance }} {{ segment.plus }} {{ segment.minus }} {{ device.body }} {{ device.device }} w={{ device.w_um }}u l={{ device.l_um }}u m=1 b=0
{% endfor %}{% else %}X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.device }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.fingers }} m=1
{% endif %}{% endfor %}.ends
