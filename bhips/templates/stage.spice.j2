* {{ plan.cell }}, written by {{ generator }} from {{ source }}
* The cells' own subcircuits come from their schematics in the same folder.
.subckt {{ plan.cell }} {{ plan.ports | join(' ') }}
{% for instance in plan.instances %}{{ instance.name }} {% for port in instance.order %}{{ instance.pins[port] }} {% endfor %}{{ instance.cell }}
{% endfor %}.ends
