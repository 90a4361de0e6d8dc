{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for line in sources %}
{{ line }}
{% endfor %}

{{ instance }}
{{ initial }}

* The .ic clamp feeds the leakage of the held node during the operating point, so the supply
* current is read only after the clamp is released and the node has settled.
.tran {{ max_step }} {{ stop }} 0 {{ max_step }}
.measure tran supply_current avg i(vdd) from={{ settled }} to={{ stop }}
.measure tran qn_end find v({{ output }}) at={{ stop }}
.end
