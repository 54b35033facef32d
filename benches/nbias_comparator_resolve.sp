Nbias comparator alone, resolve time

* Feed the supplies
* The comparator has its own source, so its current is seen alone.
vdd vdd 0 {vdd}
vcomparator comparator_supply 0 {vdd}

* Drive the clock through its source impedance and the clock generator's last gate
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 vdd vdd clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clock_inverted 300
xclock_gate clock_inverted 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__nor2_1

* Place the comparator
xcomparator comparator_supply 0 cmp_clk vfb vzero go nbias_comparator

* Load go as the clock generator's gating input does, with the wire estimates of the top level
xgo_load vdd go 0 0 vdd vdd go_used sky130_fd_sc_hd__and2_1
cgo go 0 15f
ccmp_clk cmp_clk 0 10f
cvfb vfb 0 5f
cvzero vzero 0 5f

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
save v(cmp_clk) v(go) v(vfb) v(vzero) v(vdd) i(vcomparator)
tran 0.1n 1.5u
write comparator.raw v(cmp_clk) v(go) v(vfb) v(vzero) v(vdd) i(vcomparator)
.endc
.end
