Clock generator in hold: strobes, handovers and supply current
.include spice/nbias_wires.spice

* Feed each block from its own supply, so each current is seen alone
Vdd_clock vdd_clock 0 {vdd}
Vdd_pump vdd_pump 0 {vdd}
Vdd_comparator vdd_comparator 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vdd_source vdd_source 0 {vdd}

* Drive CLK at 10 MHz through a kit buffer and its source resistance, rising at 50 ns + k * 100 ns
Vclk clk_in 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_source vdd_source clk_source sky130_fd_sc_hd__buf_4
Rclk clk_source CLK 300

* Raise bias_en and pump_en through kit buffers while CLK is low
Vbias bias_in 0 pwl(0 0 120n 0 121n {vdd})
Xbias bias_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Vpump_en pump_en_in 0 pwl(0 0 320n 0 321n {vdd})
Xpump_en pump_en_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2

* Move hold at every phase of CLK
* rise mid high, fall mid low; rise 2 ns after a rising edge, fall 2 ns before a falling one;
* rise 2 ns before a falling edge, fall 2 ns after a rising one; rise mid low, fall 2 ns after a falling one
Vhold hold_in 0 pwl(0 0
+ 1.275u 0 1.2752u {vdd} 2.825u {vdd} 2.8252u 0
+ 3.252u 0 3.2522u {vdd} 4.698u {vdd} 4.6982u 0
+ 5.298u 0 5.2982u {vdd} 6.752u {vdd} 6.7522u 0
+ 7.325u 0 7.3252u {vdd} 8.802u {vdd} 8.8022u 0)
Xhold hold_in 0 0 vdd_bench vdd_bench hold sky130_fd_sc_hd__buf_2

* Place the device under test
Xclkgen vdd_clock 0 CLK bias_en pump_en hold go cmp_clk ph1 ph2 nbias_clkgen

* Decide go in the real comparator, its input stepping through the divider's source impedance
* vfb alternates between +2 mV and -2 mV every 400 ns, moving in the middle of a CLK high half,
* so consecutive strobes ask for opposite decisions whatever their phase
Xcomparator vdd_comparator 0 cmp_clk vfb vzero go nbias_comparator
Vstep step 0 pulse(-4m 4m 75n 1n 1n 399n 800n)
Rupper step vfb 5meg
Cupper step vfb 3p
Rlower vfb 0 5meg
Clower vfb 0 3p
Rzero vzero 0 2.5meg
Czero vzero 0 6p

* Load the phases with the pump into a held -1.0 V and 100 pF
Xpump vdd_pump 0 ph1 ph2 vneg nbias_pump
Vout out_source 0 -1.0
Rout out_source vneg 10
Cload vneg 0 100p
Xwires 0 vneg ph1 ph2 cmp_clk go vfb vzero bias_en pump_en 0 hold nbias_wires

.control
set num_threads=1
echo "clock generator hold: transient of 9.4 us"
save v(CLK) v(hold) v(bias_en) v(cmp_clk) v(go) v(ph1) v(ph2) v(vdd_clock) i(Vdd_clock) i(Vdd_pump)
+ v(xclkgen.clock) v(xclkgen.pump_clock) v(xclkgen.cclk) v(xclkgen.prescale_clock)
+ v(xclkgen.master1) v(xclkgen.master2) v(xpump.b1) v(xpump.b2)
tran 0.1n 9.4u
echo "clock generator hold: writing nbias_clkgen_hold.raw"
write nbias_clkgen_hold.raw v(CLK) v(hold) v(bias_en) v(cmp_clk) v(go) v(ph1) v(ph2) v(vdd_clock) i(Vdd_clock) i(Vdd_pump) v(xclkgen.clock) v(xclkgen.pump_clock) v(xclkgen.cclk) v(xclkgen.prescale_clock) v(xclkgen.master1) v(xclkgen.master2) v(xpump.b1) v(xpump.b2)
.endc
.end
