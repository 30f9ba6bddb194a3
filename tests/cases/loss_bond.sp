* Bond wires of the supply and the ground
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

* average currents
Isupply 0 supply_pad {{ supply }}
Rsupply supply_pad 0 {{ bond }}
Iground 0 ground_pad {{ ground }}
Rground ground_pad 0 {{ bond }}

* switch currents with no decoupling on chip
Isupply_pulsed 0 supply_pulsed pwl({% for time, current in supply_points %} {{ time }} {{ current }}{% endfor %})
Rsupply_pulsed supply_pulsed 0 {{ bond }}
Iground_pulsed 0 ground_pulsed pwl({% for time, current in ground_points %} {{ time }} {{ current }}{% endfor %})
Rground_pulsed ground_pulsed 0 {{ bond }}

.control
set numdgt=8
op
let bond_wire_w = v(supply_pad) * v(supply_pad) / {{ bond }} + v(ground_pad) * v(ground_pad) / {{ bond }}
print bond_wire_w
tran 1p {{ period }} 0 2p
let power_pulsed = (v(supply_pulsed) * v(supply_pulsed) + v(ground_pulsed) * v(ground_pulsed)) / {{ bond }}
meas tran energy_pulsed integ power_pulsed from=0 to={{ period }}
let pulsed_w = energy_pulsed / {{ period }}
print pulsed_w
.endc
.end
