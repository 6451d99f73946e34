# ==============================================================================
# tidal_cal.sdc  Timing constraints of the calibration logic
# ==============================================================================

current_design tidal_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set data_inputs [get_ports {cal_start q code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Both neighbours (the analog core and the register file) launch and capture on
# clk. Minimum delays of zero take no credit for a neighbour's clock latency or
# clock-to-output delay.
set_input_delay  -clock clk -max [expr {0.2 * $period}] $data_inputs
set_input_delay  -clock clk -min 0.0                    $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# rst_n is asserted and released without regard to clk. Its release changes no
# register but the first stage of the start synchroniser and the code
# register, so only a bound on the reset net's delay is kept.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
