# A small switch for the current check
# Four 10 um fingers at 3 mA, so each inner strip needs straps on Metal2 and Metal3, and 1 mA of gate current.

[bhips_nsw]
device = "sg13_hv_nmos"
w_um = 40.0
l_um = 0.45
finger_w_um = 10.0
current_ma = 3.0
gate_current_ma = 1.0
