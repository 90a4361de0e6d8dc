{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

* the supply and the held inputs ramp up from 0 V, because the operating point of a
* stored state does not always converge
vdd vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
vss vss 0 0
vclk clk 0 pulse(0 {{ vdd }} {{ clock_delay }} {{ clock_slew }} {{ clock_slew }} {{ clock_width }} {{ clock_period }})
{% for pin, level in inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 {{ ramp }} {{ level }})
{% endfor %}

{{ instance }}

.options interp reltol=1e-5
.control
tran {{ sample_step }} {{ stop }} {{ start }} {{ max_step }}
{% for name, node in probes %}
let {{ name }} = v({{ node }})
{% endfor %}
let count = length({{ probes[0][0] }})
echo "count = $&count"
let index = 0
while index < count
{% for name, node in probes %}
  let sample = {{ name }}[index]
  echo "{{ name }}_$&index = $&sample"
{% endfor %}
  let index = index + 1
end
.endc
.end
