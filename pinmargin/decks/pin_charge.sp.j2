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

.tran {{ max_step }} {{ stop }} 0 {{ max_step }}
{% for line in measure_lines %}
{{ line }}
{% endfor %}
.measure tran qn_end find v({{ output }}) at={{ stop }}
.end
