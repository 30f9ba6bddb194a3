* Supply divider in rppd
.lib {{ models }}/cornerMOShv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.lib {{ models }}/cornerCAP.lib cap_typ
.temp 27

Vsupply supply 0 {{ vdd }}
Xupper supply middle 0 rppd w={{ width }}u l={{ length }}u
Xlower middle 0 0 rppd w={{ width }}u l={{ length }}u

.control
set numdgt=8
op
let divider_w = -v(supply) * i(vsupply)
let divider_ua = -i(vsupply) * 1e6
print divider_w
print divider_ua
.endc
.end
