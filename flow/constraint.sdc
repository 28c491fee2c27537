# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the test controller
# ----------------------------------------------------------------------------

current_design test_controller

# ---- clock -----------------------------------------------------------------

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- derates ---------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports -----------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk test bit_in rst_n win_lo[*] win_hi[*]}]
set_load 0.01 [all_outputs]

# bit comes from the retiming flop, which is clocked just after the falling
# edge of clk, so it is timed from that edge.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports bit_in]

set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports {win_lo[*] win_hi[*] rst_n}]
set_input_delay -clock clk -min 0.0                  [get_ports {win_lo[*] win_hi[*] rst_n}]

set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0                  [all_outputs]

# test is asynchronous and meets only the synchroniser's first stage, so it
# keeps a bound on its wire and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]
