# DWA register on PH2 (in[7]). The DWA has 7T/256 of the 3.255 us scan clock, 89 ns, from LATCH to
# the rising edge of PH2, so it is timed as one clock of 89 ns, with T and RSTN arriving 40 ns into
# the period and the selection needed by its end.
current_design dwa

set clk_period 89
create_clock -name ph2 -period $clk_period [get_ports {in[7]}]

set_input_delay 40 -clock ph2 [get_ports {in[8] in[6] in[5] in[4] in[3] in[2] in[1] in[0]}]
set_output_delay 0 -clock ph2 [all_outputs]

# kit buffers at the pins of the analog netlist
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {in[8] in[6] in[5] in[4] in[3] in[2] in[1] in[0]}]

# 5 % on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
