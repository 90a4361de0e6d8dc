{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ supply }}
vss vss 0 0
vd {{ data_node }} 0 pwl({{ data }})
{% for line in side_sources %}
{{ line }}
{% endfor %}
vclk {{ clock_node }} 0 pwl({{ clock }})
cload {{ output }} 0 {{ load }}

{{ instance }}
{{ initial }}

* Every measure is a sample or an extreme of QN, so each returns a value whether or not QN switches.
* ngspice turns autostop off for min and max measures, so the run stops at the end of the window.
* The operating point goes straight to source stepping. Gmin stepping took about 400 Newton
* iterations, a fifth of a run, and both reach the same state.
.options noopiter gminsteps=0
.tran {{ max_step }} {{ stop }} 0 {{ max_step }}
.measure tran qn_start find v({{ output }}) at={{ edge }}
.measure tran qn_pushout find v({{ output }}) at={{ pushout }}
.measure tran qn_check find v({{ output }}) at={{ check }}
.measure tran qn_low min v({{ output }}) from={{ check }} to={{ window_end }}
.measure tran qn_high max v({{ output }}) from={{ check }} to={{ window_end }}
.end
