{{ title }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

vdd vdd 0 {{ supply }}
vss vss 0 0
vd d_launch 0 pwl({{ data }})
vclk_launch clk_launch 0 pwl({{ clock_launch }})
vclk_capture clk_capture 0 pwl({{ clock_capture }})
cload qn_capture 0 {{ load }}

* The launch QN drives the capture D with no other load
{{ launch }}
{{ capture }}
{{ initial }}

* Every measure of the capture QN is a sample or an extreme, so each returns a value whether or not
* QN switches, and the run goes on to the end of the window. The arrival and the D transition need
* the launch flop to switch, and fail otherwise.
* The operating point goes straight to source stepping, as in the constraint deck.
.options noopiter gminsteps=0
.tran {{ max_step }} {{ stop }} 0 {{ max_step }}
.measure tran arrival trig v(clk_launch) val={{ half }} td={{ launch_edge }} rise=1 targ v(d_capture) val={{ half }} td={{ launch_edge }} {{ data_edge }}=1
.measure tran d_capture_transition trig v(d_capture) val={{ first }} td={{ launch_edge }} {{ data_edge }}=1 targ v(d_capture) val={{ second }} td={{ launch_edge }} {{ data_edge }}=1
.measure tran d_capture_at_launch find v(d_capture) at={{ launch_edge }}
.measure tran d_capture_at_capture find v(d_capture) at={{ capture_edge }}
.measure tran d_capture_end find v(d_capture) at={{ window_end }}
.measure tran qn_capture_start find v(qn_capture) at={{ capture_edge }}
.measure tran qn_capture_pushout find v(qn_capture) at={{ pushout }}
.measure tran qn_capture_check find v(qn_capture) at={{ check }}
.measure tran qn_capture_low min v(qn_capture) from={{ check }} to={{ window_end }}
.measure tran qn_capture_high max v(qn_capture) from={{ check }} to={{ window_end }}
.end
