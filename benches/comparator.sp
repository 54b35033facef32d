Nbias comparator bench
.include spice/nbias.spice

* Feed the supplies
* The comparator has its own source, so its current is seen alone.
vdd vdd 0 {vdd}
vcomparator comparator_supply 0 {vdd}

* Drive the clock through its source impedance
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 vdd vdd clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clk 300

* Enable the comparator clock and hold the pump off
vbias bias_source 0 {vdd}
xbias_buffer bias_source 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xpump_buffer 0 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2

* Place the comparator with nbias_clkgen as its clock and its load
xclkgen vdd 0 clk bias_en pump_en go cmp_clk ph1 ph2 nbias_clkgen
xcomparator comparator_supply 0 cmp_clk vfb vzero go nbias_comparator
xwires 0 0 ph1 ph2 cmp_clk go vfb vzero bias_en pump_en 0 nbias_wires

* Alternate vfb between +1 mV and -1 mV through the divider's impedance
* Both halves have equal R and C, so the step divides by two at every frequency.
vstep step 0 pulse(-2m 2m 25n 1n 1n 99n 200n)
rupper step vfb 5meg
cupper step vfb 3p
rlower vfb 0 5meg
clower vfb 0 3p
rzero vzero 0 2.5meg
czero vzero 0 6p

.control
set num_threads=1
save v(clk) v(cmp_clk) v(go) v(vfb) v(vdd) i(vcomparator)
tran 0.1n 1.5u
write comparator.raw v(clk) v(cmp_clk) v(go) v(vfb) v(vdd) i(vcomparator)
.endc
.end
