{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
ven {{ enable_node }} 0 {{ enable_level }}
vramp ramp 0 pulse(0 {{ vdd }} {{ delay }} {{ slew }} {{ slew }} {{ width }} {{ period }})

{% for instance in instances %}
{{ instance }}
{% endfor %}

.tran {{ step }} {{ stop }}
.measure tran tphl trig v({{ input_node }}) val={{ vdd / 2 }} rise=1 targ v({{ output_node }}) val={{ vdd / 2 }} fall=1
.measure tran tplh trig v({{ input_node }}) val={{ vdd / 2 }} fall=1 targ v({{ output_node }}) val={{ vdd / 2 }} rise=1
.measure tran tstage param='(tphl+tplh)/2'
.end
