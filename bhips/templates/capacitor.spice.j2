* {{ plan.cell }}, written by bhips layout from {{ source }}
.subckt {{ plan.cell }} {{ ports | join(' ') }}
XC1 {{ plan.ports.top }} {{ plan.ports.bottom }} cap_cmim w={{ plan.unit_um }}u l={{ plan.unit_um }}u m={{ plan.units }}
.ends
