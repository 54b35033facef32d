* Nbias top level

.include nbias_wires.spice
.include nbias_pump_wells.spice

* Read the sequencer's inputs at fixed levels that a ramping supply passes early
* A bridge's levels cannot follow a node, so they sit at 35% and 65% of 0.5 V, about where
* the kit's logic starts to switch; at full supply an input edge of 1 ns crosses them
* within 0.5 ns of its middle. With levels at 35% and 65% of the final supply, the
* sequencer saw no CLK until 6.5 us into a 10 us ramp.
.model nbias_logic_in adc_bridge(in_low=0.175 in_high=0.325)
.model nbias_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model nbias_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nbias_sequencer.vvp"]

.subckt nbias VDD VSS VREF CLK RST_N EN READY VNEG

* Bridge into the sequencer
aseq_in [CLK RST_N EN go] [seq_clk seq_rst_n seq_en seq_go] nbias_logic_in
aseq [seq_clk seq_rst_n seq_en seq_go] [seq_clamp_on seq_bias_en seq_pump_en seq_ready seq_hold] nbias_sequencer
aseq_out [seq_clamp_on seq_bias_en seq_pump_en seq_ready seq_hold] [raw_clamp_on raw_bias_en raw_pump_en raw_ready raw_hold] nbias_logic_out

* Buffer the sequencer outputs
xbuffer_clamp raw_clamp_on VSS VSS VDD VDD clamp_on sky130_fd_sc_hd__buf_2
xbuffer_bias raw_bias_en VSS VSS VDD VDD bias_en sky130_fd_sc_hd__buf_2
xbuffer_pump raw_pump_en VSS VSS VDD VDD pump_en sky130_fd_sc_hd__buf_2
xbuffer_ready raw_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xbuffer_hold raw_hold VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2

* Place the analog blocks
xclkgen VDD VSS CLK bias_en pump_en hold go cmp_clk ph1 ph2 nbias_clkgen
xpump VDD VSS ph1 ph2 VNEG nbias_pump
xpump_wells VDD VSS VNEG nbias_pump_wells
xcomparator VDD VSS cmp_clk vfb vzero go nbias_comparator
xdivider VDD VSS VREF bias_en VNEG vfb vzero nbias_divider
xclamp VDD VSS clamp_on VNEG nbias_clamp

* Load the nets with wire estimates
xwires VSS VNEG ph1 ph2 cmp_clk go vfb vzero bias_en pump_en clamp_on hold nbias_wires

.ends nbias
