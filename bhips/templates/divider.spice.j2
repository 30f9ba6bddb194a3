* {{ plan.cell }}, written by {{ generator }} from {{ source }}
.subckt {{ plan.cell }} {{ plan.ports | join(' ') }}
* upper leg
{% for index in range(plan.units) %}XRA{{ index + 1 }} {{ 'VDD' if index == 0 else 'upper_%d' % index }} {{ 'VREF' if index == plan.units - 1 else 'upper_%d' % (index + 1) }} VSS rppd w={{ plan.unit_w_um }}u l={{ plan.unit_l_um }}u b=0
{% endfor %}* lower leg
{% for index in range(plan.units) %}XRB{{ index + 1 }} {{ 'VREF' if index == 0 else 'lower_%d' % index }} {{ 'VSS' if index == plan.units - 1 else 'lower_%d' % (index + 1) }} VSS rppd w={{ plan.unit_w_um }}u l={{ plan.unit_l_um }}u b=0
{% endfor %}* side dummies
{% for index in range(4) %}XRD{{ index + 1 }} VSS VSS VSS rppd w={{ plan.unit_w_um }}u l={{ plan.unit_l_um }}u b=0
{% endfor %}* end dummies
{% for index in range(2) %}XRE{{ index + 1 }} VSS VSS VSS rppd w={{ plan.unit_w_um }}u l={{ plan.end_dummy_l_um }}u b=0
{% endfor %}.ends
