* Supply loop and decoupling capacitor under one edge of the stage
.temp 27

* supply through a bond wire on each rail
Vsupply supply 0 dc {{ vdd }}
Rvdd supply vdd_wire {{ wire_ohm }}
Lvdd vdd_wire vdd {{ wire_h }}
Rvss vss ss_wire {{ wire_ohm }}
Lvss ss_wire 0 {{ wire_h }}

* capacitor with its series resistance
Rseries vdd capacitor {{ series_ohm }}
Cdecoupling capacitor vss {{ capacitance }}

* the stage's current drops by the step at the edge, and its drivers take their charge
Istage vdd vss pwl(0 {{ before }} {{ start }} {{ before }} {{ start + rise }} {{ after }})
Idriver vdd vss pwl(0 0 {{ start }} 0 {{ start + rise }} {{ driver }} {{ start + draw }} {{ driver }} {{ start + draw + rise }} 0)

.control
set numdgt=8
tran {{ step }} {{ start + isolated }} 0 {{ step }}
let rail = v(vdd) - v(vss)
meas tran rail_before find rail at={{ start }}
let move = abs(rail - rail_before)
meas tran window_move max move from={{ start }} to={{ start + window }}
meas tran isolated_move max move from={{ start }} to={{ start + isolated }}
let window_mv = window_move * 1e3
let isolated_mv = isolated_move * 1e3
print window_mv
print isolated_mv
.endc
.end
