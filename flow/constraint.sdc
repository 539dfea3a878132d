# ----------------------------------------------------------------------------
# constraint.sdc              timing constraints of the loop logic
# ----------------------------------------------------------------------------

current_design pcc_loop

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 20000.0

create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparators decide on the rising edge and hold their sign until the
# next one, while the loop samples on the falling edge. A decision is
# budgeted 1 us, the comparator's limit at 1 mV of overdrive.
set comparator_ports [get_ports {sign_a sign_b}]
set_input_delay -clock CLK -max 1000.0 $comparator_ports
set_input_delay -clock CLK -min 0.0    $comparator_ports

# Static settings from the host, given the comparators' budget
set setting_ports [get_ports {test pdel[*] gsel[*]}]
set_input_delay -clock CLK -max 1000.0 $setting_ports
set_input_delay -clock CLK -min 0.0    $setting_ports

# RST_N is asserted asynchronously and released through the two-stage
# synchroniser, so its paths into the synchroniser carry no removal check.
# Recovery is replaced by a bound of 1 us to keep the assertion timed.
set_max_delay 1000.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# CODE and ACC change on the falling edge and are read on the rising edge.
set result_ports [get_ports {code[*] acc[*]}]
set_output_delay -clock CLK -max 1000.0 $result_ports
set_output_delay -clock CLK -min 0.0    $result_ports
