current_design calib

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# bit_in is the modulator's dout, which moves on the falling edge: 60% of the period
# covers the half period plus the latch and its wire
set controls [get_ports {rst_n start ovr code_ovr[*] rng_ovr osc_ovr}]
set_input_delay -max [expr {0.6 * $period}] -clock clk [get_ports bit_in]
set_input_delay -max [expr {0.3 * $period}] -clock clk $controls

# no hold credit for any driver's clock-to-output
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]

# the microcontroller and the capacitor switches take 30% of the period
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
