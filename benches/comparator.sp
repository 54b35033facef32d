Nbias comparator bench
.include spice/nbias.spice

* Feed the supplies
* The comparator has its own source, so its current is seen alone.
vdd vdd 0 {vdd}
vcomparator comparator_supply 0 {vdd}

* Drive the clock through its source impedance
* Evaluations start at the CLK falling edges, about 71 ns + k * 100 ns.
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 vdd vdd clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clk 300

* Start in power-down, enable the comparator clock, then the pump two cycles later
* Raise each enable while CLK is high, as the sequencer's outputs settle before the
* clock generator's latch opens. The first decision after power-down is at about 271 ns.
vbias bias_source 0 pwl(0 0 240n 0 241n {vdd})
xbias_buffer bias_source 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
vpump pump_source 0 pwl(0 0 440n 0 441n {vdd})
xpump_buffer pump_source 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2

* Place the comparator with nbias_clkgen as its clock and the pump as its load
xclkgen vdd 0 clk bias_en pump_en 0 go cmp_clk ph1 ph2 nbias_clkgen
xcomparator comparator_supply 0 cmp_clk vfb vzero go nbias_comparator
xpump vdd 0 ph1 ph2 vneg nbias_pump
xpump_wells vdd 0 vneg nbias_pump_wells
xwires 0 vneg ph1 ph2 cmp_clk go vfb vzero bias_en pump_en 0 0 nbias_wires

* Load the wells as the top level does, and hold them at the target
* Hold through 100 ohm, so each transfer's kick is gone before the next evaluation and
* the pump shifts the mean by under 1 mV.
cwell vneg 0 100p
xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0
vhold hold_source 0 {-vref}
rhold hold_source vneg 100

* Step vfb by +1 mV or -1 mV through the divider, whose lower half is on the wells
* Both halves have equal R and C, so the step and the wells' kicks divide by two at every
* frequency. The sign alternates from one decision to the next, so go moves at every one.
vstep step 0 pulse({vref - 2m} {vref + 2m} 25n 1n 1n 99n 200n)
rupper step vfb 5meg
cupper step vfb 3p
rlower vfb vneg 5meg
clower vfb vneg 3p
rzero vzero 0 2.5meg
czero vzero 0 6p

* Start the latch opposite to the first decision
.ic v(xcomparator.state)=0

.control
set num_threads=1
save v(clk) v(cmp_clk) v(go) v(vfb) v(vzero) v(vneg) v(vdd) i(vcomparator)
echo "comparator in the generator: power-down, then decisions with the pump running"
tran 0.1n 2.05u
write comparator.raw v(clk) v(cmp_clk) v(go) v(vfb) v(vzero) v(vneg) v(vdd) i(vcomparator)
.endc
.end
