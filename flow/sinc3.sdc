current_design sinc3

# 100 ns against the modulator's 3.906 us clock leaves the decimator 39 times its timed delay, so the
# synthesised logic also holds with any duty cycle or skew that clkgen and the wiring add
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bs is latched while clk is low, so it settles by the falling edge; en and rst_n are asynchronous
# and get the same window
set inputs [get_ports {rst_n en bs}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

set outputs [get_ports {word[*] valid}]
set_load 0.01 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
