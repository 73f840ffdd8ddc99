# ==============================================================================
# constraint.sdc    Hebarr logic timing at 32.768 kHz
# ==============================================================================

current_design hebarr_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 30517.578

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports {rst_n below limit[*] ea_sel[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# The comparator decides within a few microseconds of the rising edge, and
# the decision register samples below on the falling edge.
set_input_delay -max 5000 -clock clk [get_ports below]
set_input_delay -min 0    -clock clk [get_ports below]

set_input_delay -max [expr $clk_period * 0.2] -clock clk [get_ports {rst_n limit[*] ea_sel[*]}]
set_input_delay -min 0                        -clock clk [get_ports {rst_n limit[*] ea_sel[*]}]

# rst_n is asynchronous. The sequencer releases clear through two stages, and
# the count clock stays gated until a packet follows, so the release of the
# counter and alarm registers has no hold (removal) requirement.
set_false_path -hold -from [get_ports rst_n]

# Firmware writes limit from its own clock. It is quasi-static, and a change
# reaches the alarm compare within a period, so it has no hold requirement.
set_false_path -hold -from [get_ports {limit[*]}]

# ea_sel is written only while rst_n is low and reaches sel_n through gates
# alone. The path is timed for setup like limit, and has no hold requirement,
# because ea_sel never changes while the analog part runs.
set_false_path -hold -from [get_ports {ea_sel[*]}]

set_output_delay -max [expr $clk_period * 0.2] -clock clk [all_outputs]
set_output_delay -min 0                        -clock clk [all_outputs]
