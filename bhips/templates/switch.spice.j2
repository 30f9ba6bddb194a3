* {{ plan.cell }}, written by bhips layout from {{ source }}
.subckt {{ plan.cell }} {{ ports | join(' ') }}
XM1 {{ plan.ports.drain }} {{ plan.ports.gate }} {{ plan.ports.source }} {{ plan.ports.body }} {{ plan.device }} w={{ plan.w_um }}u l={{ plan.l_um }}u ng={{ plan.fingers }} m=1
.ends
