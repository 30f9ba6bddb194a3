* {{ plan.cell }}, written by {{ generator }} from {{ source }}
* {{ plan.rows }} rows of {{ plan.fingers }} fingers, one instance a finger through m
.subckt {{ plan.cell }} {{ plan.ports | join(' ') }}
XC1 VSS VDD VSS VSS {{ plan.device }} w={{ plan.finger_w_um }}u l={{ plan.l_um }}u ng=1 m={{ plan.rows * plan.fingers }}
.ends
