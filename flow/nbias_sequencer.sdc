# Sequencer constraints

create_clock -name CLK -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate every delay by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive inputs from kit buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Load outputs with a kit buffer and its wire
# One buf_2 input is about 2 fF, and up to 50 um of wire adds about 8 fF.
set_load 0.01 [all_outputs]

# Time go from the falling edge
# The comparator decides at the CLK falling edge and go settles within 20 ns of it,
# so 30 ns covers the decision, the kit buffer and the wire.
set_input_delay -clock CLK -clock_fall -max 30 [get_ports go]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports go]

# Bound the asynchronous inputs
# EN and RST_N change at any time. EN passes two synchroniser stages and RST_N clears
# the registers at once, so their paths keep only a bound of a fifth of the period, and
# hold, which has no meaning for them, is dropped. A path to READY spends the output
# delay below inside this bound.
set_input_delay -clock CLK 0 [get_ports {EN RST_N}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {EN RST_N}]
set_false_path -hold -from [get_ports {EN RST_N}]

# Time outputs against the next rising edge
# nbias_clkgen latches bias_en and pump_en while CLK is low and closes at its rising
# edge, and clamp_on and READY feed untimed level shifters and outside logic.
set_output_delay -clock CLK -max 10 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]
