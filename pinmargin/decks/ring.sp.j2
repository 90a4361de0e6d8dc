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

* the default reltol lets the 0 V gate sources move the time steps by a few ppm of frequency
.options reltol=1e-5
.tran {{ step }} {{ stop }}
.measure tran tper trig v({{ probe }}) val={{ vdd / 2 }} rise={{ settle + 1 }} targ v({{ probe }}) val={{ vdd / 2 }} rise={{ settle + 1 + periods }}
.measure tran freq param='{{ periods }}/tper'
.end
