* {{ plan.cell }}, written by bhips.layout.netlist from {{ source }}
.subckt {{ plan.cell }} {{ plan.ports | join(' ') }}
{% for device in devices %}X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.device }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.fingers }} m=1
{% endfor %}.ends
