* bhips device point, {{ device }} at V_GS {{ vgs }} V
.lib {{ models }}/cornerMOShv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

{% if device == "pmos" -%}
* on-resistance, n-well at source
Vsource source 0 {{ vdd }}
Vgate gate 0 {{ (vdd - vgs) | round(6) }}
Vdrain drain 0 {{ (vdd - probe) | round(6) }}
X1 drain gate source source {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}

* capacitance, drain at source
X2 source gate source source {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}

* drive current, n-well at source
Vdrive drive 0 {{ (vdd - drive) | round(6) }}
X3 drive gate source source {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}
{% else -%}
* on-resistance, body {{ "below source by V_GS" if device == "nmos_substrate" else "at source" }}
Vgate gate 0 {{ vgs }}
Vdrain drain 0 {{ probe }}
Vbody body 0 {{ -vgs if device == "nmos_substrate" else 0 }}
X1 drain gate 0 body {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}

* capacitance, drain at source
X2 0 gate 0 body {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}

* drive current, same body
Vdrive drive 0 {{ drive }}
X3 drive gate 0 body {{ model.model }} w={{ model.w_um }}u l={{ model.l_um }}u ng={{ model.ng }}
{% endif %}
.control
set numdgt=8
op
let ron_ohm_um = {{ probe }} / abs(i(vdrain)) * {{ model.w_um }}
let drive_ua_um = abs(i(vdrive)) * 1e6 / {{ model.w_um }}
* The op point's cgg leaves out the overlap and fringe terms, which PSP reports apart as cgsol and cgdol.
let cgg_ff_um = (@n.x2.n{{ model.model }}[cgg] + @n.x2.n{{ model.model }}[cgsol] + @n.x2.n{{ model.model }}[cgdol]) * 1e15 / {{ model.w_um }}
print ron_ohm_um
print drive_ua_um
print cgg_ff_um
.endc
.end
