* Late turn-on after a swing by a constant current
.lib {{ models }}/cornerMOShv.lib mos_tt
.temp 27

* rails
* C_F is a short, so the blocking switch P1 sees the whole supply once the node has swung.
Vsupply vdd 0 {{ vblock }}
Vflying cft cfb 0
Vinner sw cfb 0

* switches
XP1 cft gp1 vdd vdd sg13_hv_pmos w={{ pmos_um }}u l=0.4u ng={{ (pmos_um / 20) | int }}
XN1 cfb gn1 0 0 sg13_hv_nmos w={{ nmos_um }}u l=0.45u ng={{ (nmos_um / 10) | int }}

* node and current
Cnode cft 0 {{ node_pf }}p
Iswing cft 0 PWL(0 0 {{ swing_ps }}p 0 {{ swing_ps + ramp_ps }}p {{ current_ma }}m)

* gates
Vgp1 gp1 0 PWL(0 0 {{ off_ps }}p 0 {{ off_ps + ramp_ps }}p {{ vblock }})
Vgn1 gn1 0 PWL(0 0 {{ gate_ps }}p 0 {{ gate_ps + ramp_ps }}p {{ gate_v }})

.tran 0.1p {{ stop_ps }}p 0 1p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(gp1) v(gn1) v(vdd) v(cft) v(cfb) v(sw)
.endc
.end
