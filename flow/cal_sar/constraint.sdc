set period 25.0
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# The inputs come from the comparators' SR latches through kit buffers (buf_4 on DOUT, buf_2 on
# CAL_CMP), constrained as valid 5 ns after the rising edge. DOUT settles later at ss_cold, but its
# register in cal_sar is clocked on the falling edge, so the path has 12.5 ns. The outputs drive a buf_2 inside the modulator, or
# the clock gate's latch for cal_en, and 5 ns covers that buffer, about 50 um of wire and the
# latch's setup. cal_en leaves on the falling edge, so it has half a period to the gate. The minimum delays are zero, so hold is checked against an analog side that
# switches right at the clock edge. rst_n is timed as if a register on clk released it.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 5.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
