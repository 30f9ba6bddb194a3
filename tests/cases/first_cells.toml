# First cell sizes, until the sizing writes build/stage.json
# current_ma is the design current of each switch, the inductor RMS current of the
# architecture budget (about 38 mA) rounded up. gate_current_ma is the driver's RMS gate
# current of a switch of this width at 450 MHz (bhips.driver.gate_current_ma), rounded up.

[bhips_nsw]
device = "sg13_hv_nmos"
w_um = 500.0
l_um = 0.45
finger_w_um = 10.0
current_ma = 40.0
gate_current_ma = 8.2

[bhips_psw]
device = "sg13_hv_pmos"
w_um = 1200.0
l_um = 0.40
finger_w_um = 20.0
current_ma = 40.0
gate_current_ma = 17.0

[bhips_nsw_iso]
device = "sg13_hv_nmos"
w_um = 500.0
l_um = 0.45
finger_w_um = 10.0
current_ma = 40.0
gate_current_ma = 3.5
isolated = true

[bhips_cf]
units = 31
unit_um = 75.0
columns = 8

[bhips_psw_inner]
device = "sg13_hv_pmos"
w_um = 1200.0
l_um = 0.40
finger_w_um = 20.0
current_ma = 40.0
gate_current_ma = 7.4
