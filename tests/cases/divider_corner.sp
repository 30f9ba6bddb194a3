* Divider operating point at one corner
.lib {{ models }}/cornerRES.lib res_{{ res }}
.temp {{ temp }}
.include {{ netlist }}

Vsupply vdd 0 {{ vdd }}
Xdut vdd 0 vref bhips_divider

.control
op
let idd_ua = -i(vsupply) * 1e6
let ratio_error_pct = 100 * (v(vref) / v(vdd) - 0.5) / 0.5
print idd_ua
print ratio_error_pct
.endc
.end
