# umars_io: constraints for the stock flow
current_design umars_io

# 100 MHz
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs from the chip's flops on the same clock: a fifth of the period at most; held
# 0.8 ns after the CLK rise (the macro's stated input hold), which covers the clock
# tree's delay at slow, so that hold needs no delay buffers toggling on every input
set in_ports [all_inputs -no_clocks]
set_input_delay -max 2.0 -clock clk $in_ports
set_input_delay -min 0.8 -clock clk $in_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Every output starts the access, so it settles before WLEN rises. For a 4.0 ns access at
# ss, with the timing budget's 1.55 ns there from WLEN to Q (wordline 0.50, sensing 0.45,
# output 0.60), WLEN rises by 2.45 ns after CLK at the latest.
set_output_delay -max [expr {10.0 - 2.45}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# SEL and SEL_B reach the select gates of four slices across 48 um
set_load 0.02 [all_outputs]
# TM_Q and TW[s] go to the four write drivers (50 um of wire, 7.5 fF); TW[s] also takes
# step s's long-channel gate in each (0.42 x 2.31 um, 6.3 fF, at step 0; 0.42 x 0.57 um,
# 1.6 fF, at step 7). They are launched at a write's CLK rise, as DQ, and held until the
# next write: static on reads.
set_load 0.033 [get_ports {TW[0]}]
set_load 0.028 [get_ports {TW[1]}]
set_load 0.025 [get_ports {TW[2]}]
set_load 0.022 [get_ports {TW[3]}]
set_load 0.019 [get_ports {TW[4]}]
set_load 0.017 [get_ports {TW[5]}]
set_load 0.016 [get_ports {TW[6]}]
set_load 0.014 [get_ports {TW[7]}]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
