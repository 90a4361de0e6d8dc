{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

* the supply ramps up from 0 V and a first clock edge writes the old state, because the
* operating point of an unknown stored state does not always converge
vdd vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
vss vss 0 0
vd d 0 pwl(0 0 {{ ramp }} {{ data_before }} {{ data_change }} {{ data_before }} {{ data_change_end }} {{ data_after }})
vclk clk 0 pwl(0 0 {{ write_edge }} 0 {{ write_edge_end }} {{ vdd }} {{ write_fall }} {{ vdd }} {{ write_fall_end }} 0 {{ edge }} 0 {{ edge_end }} {{ vdd }})
cload {{ output }} 0 {{ load }}

{{ instance }}

.options reltol=1e-5
.tran {{ step }} {{ stop }} 0 {{ max_step }}
.measure tran tcq trig v(clk) val={{ vdd / 2 }} td={{ edge }} rise=1 targ v({{ output }}) val={{ vdd / 2 }} td={{ edge }} {{ output_edge }}=1
.end
