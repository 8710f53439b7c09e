current_design sequencer
create_clock -name clk -period 976.5623 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path -hold\
    -from [get_ports {en}]
set_load -pin_load 0.1000 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
