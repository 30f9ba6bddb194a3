* {{ plan.cell }}, written by bhips layout from {{ source }}
.subckt {{ plan.cell }} {{ ports | join(' ') }}
XC1 {{ plan.ports.top }} {{ plan.ports.bottom }} cap_cmim w={{ plan.unit_um }}u l={{ plan.unit_um }}u m={{ plan.units }}
{% if plan.mos is defined -%}
* MOS capacitors in inversion: n-well, source and drain on the top plate, gate on the bottom plate
XM1 {{ plan.ports.top }} {{ plan.ports.bottom }} {{ plan.ports.top }} {{ plan.ports.top }} {{ plan.mos.device }} w={{ plan.mos.w_um }}u l={{ plan.mos.l_um }}u ng={{ plan.mos.fingers }} m={{ plan.mos.devices }}
{% endif -%}
.ends
