current_design vinmode_cal

# clocks
# pre is the lo over 16: the high band's code 1 reaches 2.76 ghz at ss_cold,
# 172.5 mhz at pre, constrained here at 200 mhz
set refclk_period 31.25
set pre_period 5.0
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name pre -period $pre_period [get_ports pre]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.2 [get_clocks refclk]
set_clock_transition 0.1 [get_clocks pre]

# crossings
# window reaches the pre domain through two flops, the counter is read two
# refclk cycles after it stops, and its reference holds while a window is open
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks pre]

# band, win and tgt pass through the two-flop synchroniser; en gates the clock
# through the latch and resets asynchronously
set async_inputs [get_ports {en band win tgt[*]}]
set_false_path -from $async_inputs

# outputs to the analog top, judged against the reference
set_output_delay [expr 0.2 * $refclk_period] -clock refclk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# 5% on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
