{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vin a 0 {{ start }}
{% if hold_output %}
vout y 0 {{ vdd / 2 }}
{% endif %}
{{ instance }}

.control
dc vin {{ start }} {{ stop }} {{ step }}
{% for name, expression in vectors %}
let {{ name }} = {{ expression }}
{% endfor %}
let count = length(v(a))
echo "count = $&count"
let index = 0
while index < count
{% for name, expression in vectors %}
  let sample = {{ name }}[index]
  echo "{{ name }}_$&index = $&sample"
{% endfor %}
  let index = index + 1
end
.endc
.end
