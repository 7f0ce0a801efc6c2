# =============================================================================
# constraint.sdc        hodec_ctrl timing constraints
# =============================================================================
current_design hodec_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set period 625.0

create_clock -name clk -period $period [get_ports clk]

# stb is clk gated by a falling-edge enable and leaves the block as the
# comparator strobe. It is a forwarded clock, so cmp is timed from it.
create_generated_clock -name stb -source [get_ports clk] -combinational [get_ports stb]

set_clock_uncertainty 0.25 [all_clocks]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# The comparator decides within 100 ns of the strobe edge and holds its
# decision until the next strobe.
set_input_delay -clock stb -max 100.0 [get_ports cmp]
set_input_delay -clock stb -min 0.0   [get_ports cmp]

# rst_n is released in step with clk, so recovery and removal are timed.
set control_inputs [get_ports {rst_n conv_len[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $control_inputs
set_input_delay -clock clk -min 0.0                    $control_inputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
set phases [get_ports {prst ex trp trn dmp up dn irst}]
set words  [get_ports {count[*] data[*] drdy ovr}]

set_load 0.010 [all_outputs]

set_output_delay -clock clk -max [expr {0.2 * $period}] [concat $phases $words]
set_output_delay -clock clk -min 0.0                    [concat $phases $words]

# The strobe carries clk, so the timer finds no data path to it. Its budget
# keeps the port constrained and is met by the clock network delay.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports stb]
set_output_delay -clock clk -min 0.0                    [get_ports stb]
