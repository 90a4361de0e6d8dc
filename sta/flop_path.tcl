# Flop-to-flop path checks

# Take the inputs from the environment
set liberty $::env(PINMARGIN_LIBERTY)
set verilog $::env(PINMARGIN_VERILOG)
set clock_slew_ps $::env(PINMARGIN_CLOCK_SLEW_PS)

# Read and link the design
read_liberty $liberty
read_verilog $verilog
link_design flop_path

# Define one clock for each port
create_clock -name clk_launch -period 1000 -waveform {0 900} [get_ports clk_launch]
create_clock -name clk_capture -period 1000 -waveform {0 900} [get_ports clk_capture]

# Propagate the clocks to take the CLK pin slew from the port
# An ideal clock would take its slew from set_clock_transition (0 ps by default) and not from
# the port, so the clock-to-QN delay would be looked up at the wrong slew.
set_propagated_clock [all_clocks]
set_input_transition $clock_slew_ps [get_ports {clk_launch clk_capture}]

# Report each data edge at the capture D
foreach edge {rise fall} {
    foreach delay {max min} {
        puts "flop_path: $edge $delay"
        report_checks -path_delay $delay -${edge}_to [get_pins capture/D] \
            -format full_clock_expanded -fields {slew cap} -digits 4
    }
}
