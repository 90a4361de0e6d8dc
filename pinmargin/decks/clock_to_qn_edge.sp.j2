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
{% if initial %}
{{ initial }}
{% endif %}

* The maximum step is 1 ps. At CLK 20 ps and 2.88 fF on the fresh netlist at 25 C it kept every QN
* delay and transition within 0.024 ps of a 0.2 ps step at 0.53 s per run against 1.76 s. A 2 ps step
* (0.33 s) moved the QN fall transition by 0.108 ps (python -m pinmargin.characterize.step_study).
* The run ends at its last measure (autostop), so the stop time is only a limit. The operating point
* goes straight to source stepping, as in the constraint deck: over the grid of DFFHQNx1 at both CI
* corners (the kit's 7x7 index, 98 decks each) no delay or transition moved by more than 0.0012 ps,
* and a deck ran 5 to 9% faster.
.options autostop
.options noopiter gminsteps=0
.tran {{ max_step }} {{ stop }} 0 {{ max_step }}
.measure tran qn_start find v({{ output }}) at={{ edge }}
.measure tran delay trig v({{ clock_node }}) val={{ half }} td={{ edge }} {{ clock_edge }}=1 targ v({{ output }}) val={{ half }} td={{ edge }} {{ output_edge }}=1
.measure tran transition trig v({{ output }}) val={{ first }} td={{ edge }} {{ output_edge }}=1 targ v({{ output }}) val={{ second }} td={{ edge }} {{ output_edge }}=1
.end
