* bhips device characterisation, corner {{ name }}
.lib {{ models }}/cornerMOShv.lib mos_{{ corner.process }}
.lib {{ models }}/cornerRES.lib res_{{ corner.res }}
.lib {{ models }}/cornerCAP.lib cap_{{ corner.cap }}
.lib {{ models }}/cornerDIO.lib dio_{{ corner.process }}
.temp {{ corner.temp }}

* on-resistance, nmos with body at source
Vron_nmos_gate ron_nmos_gate 0 {{ grid[0] }}
Vron_nmos_drain ron_nmos_drain 0 {{ probe }}
Xron_nmos ron_nmos_drain ron_nmos_gate 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}

* on-resistance, nmos with body below source by V_GS
Vron_substrate_gate ron_substrate_gate 0 {{ grid[0] }}
Vron_substrate_body ron_substrate_body 0 {{ -grid[0] }}
Vron_substrate_drain ron_substrate_drain 0 {{ probe }}
Xron_substrate ron_substrate_drain ron_substrate_gate 0 ron_substrate_body {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}

* on-resistance, pmos with n-well at source
Vron_pmos_source ron_pmos_source 0 {{ vdd }}
Vron_pmos_gate ron_pmos_gate 0 {{ (vdd - grid[0]) | round(6) }}
Vron_pmos_drain ron_pmos_drain 0 {{ (vdd - probe) | round(6) }}
Xron_pmos ron_pmos_drain ron_pmos_gate ron_pmos_source ron_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* drive current, body at source
* These share the gates of the on-resistance devices, so the same alter sweeps them.
Vdrive_nmos_drain drive_nmos_drain 0 {{ drive }}
Xdrive_nmos drive_nmos_drain ron_nmos_gate 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}
Vdrive_pmos_drain drive_pmos_drain 0 {{ (vdd - drive) | round(6) }}
Xdrive_pmos drive_pmos_drain ron_pmos_gate ron_pmos_source ron_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* gate charge, drain at source
* Each level is held 1 ns so that the gate resistance has settled before the charge is read at the end of the hold.
Vcharge_nmos_gate charge_nmos_gate 0 pwl({% for time, level in gate_steps %} {{ time }}n {{ level }}{% endfor %})
Xcharge_nmos 0 charge_nmos_gate 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}
Vcharge_pmos_source charge_pmos_source 0 {{ vdd }}
Vcharge_pmos_gate charge_pmos_gate 0 pwl({% for time, level in gate_steps %} {{ time }}n {{ (vdd - level) | round(6) }}{% endfor %})
Xcharge_pmos charge_pmos_source charge_pmos_gate charge_pmos_source charge_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* drain charge, gate at source
Vdrain_nmos_drain drain_nmos_drain 0 pwl(0 0 {{ ramp_ns }}n {{ vdd / 2 }})
Xdrain_nmos drain_nmos_drain 0 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}
Vdrain_pmos_source drain_pmos_source 0 {{ vdd }}
Vdrain_pmos_drain drain_pmos_drain 0 pwl(0 {{ vdd }} {{ ramp_ns }}n {{ vdd / 2 }})
Xdrain_pmos drain_pmos_drain drain_pmos_source drain_pmos_source drain_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* third quadrant, gate at source and reverse current forced
Ireverse_nmos reverse_nmos_drain 0 dc {{ densities[0] * nmos.w_um }}u
Xreverse_nmos reverse_nmos_drain 0 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}
Vreverse_pmos_source reverse_pmos_source 0 {{ vdd }}
Ireverse_pmos 0 reverse_pmos_drain dc {{ densities[0] * pmos.w_um }}u
Xreverse_pmos reverse_pmos_drain reverse_pmos_source reverse_pmos_source reverse_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* gate charge at vdd/2, drain at source
* These sources and the well's rest until the second transient, which ramps them.
Vcharge_half_nmos_gate charge_half_nmos_gate 0 dc 0
Xcharge_half_nmos 0 charge_half_nmos_gate 0 0 {{ nmos.model }} w={{ nmos.w_um }}u l={{ nmos.l_um }}u ng={{ nmos.ng }}
Vcharge_half_pmos_source charge_half_pmos_source 0 {{ vdd }}
Vcharge_half_pmos_gate charge_half_pmos_gate 0 dc {{ vdd }}
Xcharge_half_pmos charge_half_pmos_source charge_half_pmos_gate charge_half_pmos_source charge_half_pmos_source {{ pmos.model }} w={{ pmos.w_um }}u l={{ pmos.l_um }}u ng={{ pmos.ng }}

* n-well junction to the substrate
* The kit has no plain n-well to substrate diode, so the isolbox's outer diode (ddnwpsub) stands in for it.
{% for width, length in well_sizes -%}
Vwell_{{ loop.index0 }} well_{{ loop.index0 }} 0 dc {{ vdd / 2 }}
Xwell_{{ loop.index0 }} well_{{ loop.index0 }} 0 ddnwpsub w={{ width }}u l={{ length }}u
{% endfor %}
* mos capacitor, n-well, source and drain on the top plate and gate on the bottom plate
Vmos_top mos_top 0 dc {{ vcf_grid[0] }}
Vmos_gate mos_gate 0 dc 0 ac 1
Xmos mos_top mos_gate mos_top mos_top {{ capacitor.model }} w={{ capacitor.w_um }}u l={{ capacitor.l_um }}u ng={{ capacitor.ng }}

* mim capacitor
Vcmim cmim_plus 0 dc {{ cmim_bias }} ac 1
Xcmim cmim_plus 0 cap_cmim w={{ cmim_um }}u l={{ cmim_um }}u

* rppd at two lengths
Vrppd_short rppd_short 0 {{ rppd_probe }}
Xrppd_short rppd_short 0 0 rppd w={{ rppd_width_um }}u l={{ rppd_lengths_um[0] }}u
Vrppd_long rppd_long 0 {{ rppd_probe }}
Xrppd_long rppd_long 0 0 rppd w={{ rppd_width_um }}u l={{ rppd_lengths_um[1] }}u

.control
set numdgt=8

* result vectors
* Declare every result before the first analysis, so that it lives in the const plot and outlasts the later plots.
compose vgs values {{ grid | join(" ") }}
compose densities values {{ densities | join(" ") }}
compose vcf values {{ vcf_grid | join(" ") }}
let points = length(vgs)
let levels = length(densities)
let biases = length(vcf)
let ron_nmos = vector(points)
let ron_nmos_substrate = vector(points)
let ron_pmos = vector(points)
let drive_nmos = vector(points)
let drive_pmos = vector(points)
let gate_charge_nmos = vector(points)
let gate_charge_pmos = vector(points)
let reverse_nmos = vector(levels)
let reverse_pmos = vector(levels)
let mos_capacitance = vector(biases)
let drain_charge_nmos = 0
let drain_charge_pmos = 0
let cmim_ff_um2 = 0
let rppd_ohm_sq = 0
let gate_charge_half_nmos = 0
let gate_charge_half_pmos = 0
{% for size in well_sizes -%}
let well_charge_{{ loop.index0 }} = 0
{% endfor %}
* on-resistance and drive along the grid
let k = 0
while k < points
  alter vron_nmos_gate dc = vgs[k]
  alter vron_substrate_gate dc = vgs[k]
  alter vron_substrate_body dc = -vgs[k]
  alter vron_pmos_gate dc = {{ vdd }} - vgs[k]
  op
  let ron_nmos[k] = {{ probe }} / abs(i(vron_nmos_drain)) * {{ nmos.w_um }}
  let ron_nmos_substrate[k] = {{ probe }} / abs(i(vron_substrate_drain)) * {{ nmos.w_um }}
  let ron_pmos[k] = {{ probe }} / abs(i(vron_pmos_drain)) * {{ pmos.w_um }}
  let drive_nmos[k] = abs(i(vdrive_nmos_drain)) * 1e6 / {{ nmos.w_um }}
  let drive_pmos[k] = abs(i(vdrive_pmos_drain)) * 1e6 / {{ pmos.w_um }}
  let k = k + 1
end

* third quadrant along the current grid
let k = 0
while k < levels
  alter ireverse_nmos dc = densities[k] * {{ nmos.w_um }}e-6
  alter ireverse_pmos dc = densities[k] * {{ pmos.w_um }}e-6
  op
  let reverse_nmos[k] = -v(reverse_nmos_drain)
  let reverse_pmos[k] = v(reverse_pmos_drain) - {{ vdd }}
  let k = k + 1
end

* rppd
op
let rppd_short_ohm = {{ rppd_probe }} / abs(i(vrppd_short))
let rppd_long_ohm = {{ rppd_probe }} / abs(i(vrppd_long))
let rppd_ohm_sq = (rppd_long_ohm - rppd_short_ohm) / ({{ rppd_lengths_um[1] }} - {{ rppd_lengths_um[0] }}) * {{ rppd_width_um }}

* gate and drain charge
tran {{ step_ps }}p {{ stop_ns }}n
let k = 0
while k < points
  let settled = (k + 1) * {{ ramp_ns + hold_ns }}n
  meas tran charge_step integ i(vcharge_nmos_gate) from=0 to=$&settled
  let gate_charge_nmos[k] = abs(charge_step) * 1e15 / {{ nmos.w_um }}
  meas tran charge_step integ i(vcharge_pmos_gate) from=0 to=$&settled
  let gate_charge_pmos[k] = abs(charge_step) * 1e15 / {{ pmos.w_um }}
  let k = k + 1
end
meas tran charge_drain_nmos integ i(vdrain_nmos_drain) from=0 to={{ ramp_ns + hold_ns }}n
meas tran charge_drain_pmos integ i(vdrain_pmos_drain) from=0 to={{ ramp_ns + hold_ns }}n
let drain_charge_nmos = abs(charge_drain_nmos) * 1e15 / {{ vdd / 2 }} / {{ nmos.w_um }}
let drain_charge_pmos = abs(charge_drain_pmos) * 1e15 / {{ vdd / 2 }} / {{ pmos.w_um }}

* gate charge at vdd/2 and well charge, in a second transient
* Ramping them in the first would move its time steps and the charges above in their last digit.
alter @vcharge_half_nmos_gate[pwl] = [ 0 0 {{ ramp_ns }}e-9 {{ vdd / 2 }} ]
alter @vcharge_half_pmos_gate[pwl] = [ 0 {{ vdd }} {{ ramp_ns }}e-9 {{ vdd / 2 }} ]
{% for size in well_sizes -%}
alter @vwell_{{ loop.index0 }}[pwl] = [ 0 {{ vdd / 2 }} {{ ramp_ns }}e-9 {{ vdd }} ]
{% endfor -%}
tran {{ step_ps }}p {{ ramp_ns + hold_ns }}n
meas tran charge_half_nmos integ i(vcharge_half_nmos_gate) from=0 to={{ ramp_ns + hold_ns }}n
meas tran charge_half_pmos integ i(vcharge_half_pmos_gate) from=0 to={{ ramp_ns + hold_ns }}n
let gate_charge_half_nmos = abs(charge_half_nmos) * 1e15 / {{ nmos.w_um }}
let gate_charge_half_pmos = abs(charge_half_pmos) * 1e15 / {{ pmos.w_um }}
{% for size in well_sizes -%}
meas tran charge_well integ i(vwell_{{ loop.index0 }}) from=0 to={{ ramp_ns + hold_ns }}n
let well_charge_{{ loop.index0 }} = abs(charge_well) * 1e15
{% endfor %}
* mim capacitor density
ac lin 1 {{ frequency }} {{ frequency }}
let cmim_ff_um2 = abs(imag(i(vcmim))) / (2 * pi * {{ frequency }}) * 1e15 / ({{ cmim_um }} * {{ cmim_um }})

* mos capacitor along the top plate bias
let k = 0
while k < biases
  alter vmos_top dc = vcf[k]
  ac lin 1 {{ frequency }} {{ frequency }}
  let mos_capacitance[k] = abs(imag(i(vmos_gate))) / (2 * pi * {{ frequency }}) * 1e15 / ({{ capacitor.w_um }} * {{ capacitor.l_um }})
  let k = k + 1
end

* results
{% for index in range(grid | length) -%}
print ron_nmos[{{ index }}]
print ron_nmos_substrate[{{ index }}]
print ron_pmos[{{ index }}]
print drive_nmos[{{ index }}]
print drive_pmos[{{ index }}]
print gate_charge_nmos[{{ index }}]
print gate_charge_pmos[{{ index }}]
{% endfor -%}
{% for index in range(densities | length) -%}
print reverse_nmos[{{ index }}]
print reverse_pmos[{{ index }}]
{% endfor -%}
print drain_charge_nmos
print drain_charge_pmos
print cmim_ff_um2
print rppd_ohm_sq
{% for index in range(vcf_grid | length) -%}
print mos_capacitance[{{ index }}]
{% endfor -%}
print gate_charge_half_nmos
print gate_charge_half_pmos
{% for size in well_sizes -%}
print well_charge_{{ loop.index0 }}
{% endfor -%}
.endc
.end
