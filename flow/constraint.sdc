# Sequencer constraints

current_design sequencer

# clock at 1.024 MHz
set period 976.5625
create_clock -name clk -period $period [get_ports clk]

# drive and load as in the modulator
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]
set_load 0.1 [all_outputs]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# forward the comparator clock
# cmp_clk is clk through the kit clock gate and an AND; no register inside captures it.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 [get_ports cmp_clk]

# bound the registered outputs from the clock
# bias_en, rst and boost drive analog blocks with no clock of their own, and the power manager
# samples valid with clk, so each gets a fifth of the period in place of an output delay.
set outputs [get_ports {bias_en rst boost valid}]
set_max_delay [expr {0.2 * $period}] -to $outputs
set_min_delay 0 -to $outputs

# release en asynchronously
# Two flops synchronise en. Every other flop leaves reset with its D input equal to its reset
# value, because each waits for sync_second, so a late release there changes nothing. The bound
# keeps the reset tree short; en falling reaches the outputs through the reset arcs.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
