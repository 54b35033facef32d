Nbias comparator alone, resolve time

* Feed the supplies
* The comparator has its own source, so its current is seen alone.
vdd vdd 0 {vdd}
vcomparator comparator_supply 0 {vdd}

* Drive the clock through its source impedance and the clock generator's last gate
* Evaluations start at the CLK falling edges, 71 ns + k * 100 ns.
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 vdd vdd clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clock_inverted 300
xclock_gate clock_inverted strobe_gate 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__nor2_1

* Gate the comparator clock as power-down and the hold mode do
* Move the gate only while CLK is high, so every strobe is one whole low half of CLK:
* power-down from the operating point until 240 ns (first decision at evaluation 2),
* back-to-back decisions at evaluations 2 to 7, then three strobes after three idle
* cycles each, at evaluations 11, 15 and 19.
vgate gate_pulse 0 pwl(0 {vdd} 240n {vdd} 241n 0 840n 0 841n {vdd} 1140n {vdd} 1141n 0
+ 1240n 0 1241n {vdd} 1540n {vdd} 1541n 0 1640n 0 1641n {vdd} 1940n {vdd} 1941n 0 2040n 0 2041n {vdd})
xgate_driver gate_pulse 0 0 vdd vdd gate_source sky130_fd_sc_hd__buf_2
rgate gate_source strobe_gate 300

* Place the comparator
xcomparator comparator_supply 0 cmp_clk vfb vzero go nbias_comparator

* Load go as the clock generator's gating input does, with the wire estimates of the top level
xgo_load vdd go 0 0 vdd vdd go_used sky130_fd_sc_hd__and2_1
cgo go 0 15f
ccmp_clk cmp_clk 0 10f
cvfb vfb 0 5f
cvzero vzero 0 5f

* Step vfb by +1 mV or -1 mV through the divider's impedance before each decision
* Both halves have equal R and C, so the step divides by two at every frequency.
* The sign alternates from one decision to the next, so go moves at every one.
vstep step 0 pwl(0 2m 325n 2m 326n -2m 425n -2m 426n 2m 525n 2m 526n -2m 625n -2m 626n 2m
+ 725n 2m 726n -2m 1125n -2m 1126n 2m 1525n 2m 1526n -2m 1925n -2m 1926n 2m)
rupper step vfb 5meg
cupper step vfb 3p
rlower vfb 0 5meg
clower vfb 0 3p
rzero vzero 0 2.5meg
czero vzero 0 6p

* Start the latch opposite to the first decision
.ic v(xcomparator.state)=0

.control
set num_threads=1
save v(cmp_clk) v(go) v(vfb) v(vzero) v(vdd) v(strobe_gate) i(vcomparator)
echo "comparator resolve: power-down, back-to-back decisions, strobes after three idle cycles"
tran 0.1n 2.1u
write comparator.raw v(cmp_clk) v(go) v(vfb) v(vzero) v(vdd) v(strobe_gate) i(vcomparator)
.endc
.end
