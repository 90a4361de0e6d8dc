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

.ic {% for node, level in initial %}v({{ node }})={{ level }} {% endfor %}

.tran {{ step }} {{ stop }}
.measure tran tper trig v({{ probe }}) val={{ vdd / 2 }} rise={{ settle + 1 }} targ v({{ probe }}) val={{ vdd / 2 }} rise={{ settle + 1 + periods }}
.measure tran freq param='{{ periods }}/tper'
.end
