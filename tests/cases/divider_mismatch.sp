* Divider mismatch samples, one instance each
.lib {{ models }}/cornerRES.lib res_typ_mismatch
.temp 27
.option seed={{ seed }}
.include {{ netlist }}

Vsupply vdd 0 3.3
{% for index in range(samples) %}X{{ index }} vdd 0 vref{{ index }} bhips_divider
{% endfor %}
.control
op
{% for index in range(samples) %}let sample_{{ index }} = 100 * (v(vref{{ index }}) / v(vdd) - 0.5) / 0.5
print sample_{{ index }}
{% endfor %}.endc
.end
