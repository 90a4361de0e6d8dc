{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
ven {{ enable_net }} 0 {{ enable_level }}

{% for instance in instances %}
{{ instance }}
{% endfor %}

.control
op
{% for name, node in probes %}
let {{ name }} = v({{ node }})
echo "{{ name }} = $&{{ name }}"
{% endfor %}
.endc
.end
