current_design glotch_seq

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# Every register but the synchronisers' first stages holds its reset value on the first edge after rst_n
# rises, so the release needs no recovery or removal check. test_en and strobe reach registers only at
# those first stages, which are built to sample them at any time.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {test_en strobe}] -to [all_registers]

# PORT BUDGETS
# The outputs only set the notch's switches, and the channel needs 0.3 us to settle after a code step, so
# the analog side reads nothing at clock speed. The pass-through inputs are static settings of the channel.
# A quarter period on each side still bounds the combinational paths (the pass-through and the test_en
# select) to half a period.
set_input_delay 5.0 -clock clk [get_ports {test_en strobe cbank_in[*] loopback_in bypass_in}]
set_output_delay 5.0 -clock clk [all_outputs]

# DRIVE AND LOAD
# A buf_2 is taken to drive each input. 20 fF covers the buffer that each output drives and its route into
# the channel.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
