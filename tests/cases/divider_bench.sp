* Divider bench with the typical models added, as signoff runs it
.lib {{ models }}/cornerRES.lib res_typ
.temp 27
.include {{ netlist }}
{{ body }}
