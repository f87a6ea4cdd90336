# Incremental controller at the macro's 512 kHz clock. Times in ns.
current_design incremental_controller

set period 1953.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# convert comes from the chip's logic on the rising edge
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports convert]
set_input_delay -clock clk -min 0 [get_ports convert]

# bit_in comes from the macro's re-timer, which changes it after the falling edge
set_input_delay -clock clk -clock_fall -max 50 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bit_in]

# rst goes to the macro's re-timer, which takes it on the falling edge
set_output_delay -clock clk -clock_fall -max 5 [get_ports rst]
set_output_delay -clock clk -clock_fall -min 0 [get_ports rst]

# valid and result go to the chip's logic on the rising edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {valid result[*]}]
set_output_delay -clock clk -min 0 [get_ports {valid result[*]}]

# pd and reset_n are asynchronous: each clears every register and forces the
# outputs at once, its release is re-timed by the two-stage synchroniser, and
# the other registers hold until the synchroniser reads ready
set_false_path -from [get_ports {pd reset_n}]
