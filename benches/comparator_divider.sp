Nbias comparator fed by the divider
.include spice/nbias.spice

* Feed the supplies
* The comparator has its own source, so its current is seen alone.
vdd vdd 0 {vdd}
vcomparator comparator_supply 0 {vdd}
vbench bench_supply 0 {vdd}

* Feed the reference through its source resistance
vreference reference_source 0 {vref}
rreference reference_source vref 2k

* Drive the clock through its source impedance
* Evaluations start at the CLK falling edges, about 71 ns + k * 100 ns.
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 bench_supply bench_supply clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clk 300

* Connect the divider from the start, enable the pump two cycles later, raise hold at 1.24 us
* Move each enable while CLK is high, as the sequencer's outputs settle before the clock
* generator's latch opens. Decisions come every cycle up to 1.2 us and every fourth cycle
* from about 1.57 us.
vbias bias_source 0 {vdd}
xbias_buffer bias_source 0 0 bench_supply bench_supply bias_en sky130_fd_sc_hd__buf_2
vpump pump_source 0 pwl(0 0 240n 0 241n {vdd})
xpump_buffer pump_source 0 0 bench_supply bench_supply pump_en sky130_fd_sc_hd__buf_2
vhold hold_source 0 pwl(0 0 1240n 0 1241n {vdd})
xhold_buffer hold_source 0 0 bench_supply bench_supply hold sky130_fd_sc_hd__buf_2

* Place the blocks as the top level connects them
xclkgen vdd 0 clk bias_en pump_en hold go cmp_clk ph1 ph2 nbias_clkgen
xcomparator comparator_supply 0 cmp_clk vfb vzero go nbias_comparator
xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider
xpump vdd 0 ph1 ph2 vneg nbias_pump
xpump_wells vdd 0 vneg nbias_pump_wells
xwires 0 vneg ph1 ph2 cmp_clk go vfb vzero bias_en pump_en 0 hold nbias_wires

* Load the wells as the top level does, and hold them near the divider's null
* Hold through 10 ohm, so each transfer's kick is gone before the next evaluation and the
* pump's mean current, about 7 uA while it runs every cycle, moves vfb by under 0.05 mV.
* vnull is set from an operating point before the run.
cwell vneg 0 100p
xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0
vnull null_source 0 {-0.9857 * vref}

* Step vfb by +1 mV or -1 mV about vzero by moving the wells
* The divider moves vfb by 70/139 of the wells' step. The sign alternates from one
* decision to the next: every cycle up to 1.24 us, then every fourth cycle in hold.
.param input_step = {1m * 139 / 70}
vstep step_source null_source pwl(0 {input_step}
+ 125n {input_step} 126n {-input_step} 225n {-input_step} 226n {input_step} 325n {input_step} 326n {-input_step}
+ 425n {-input_step} 426n {input_step} 525n {input_step} 526n {-input_step} 625n {-input_step} 626n {input_step}
+ 725n {input_step} 726n {-input_step} 825n {-input_step} 826n {input_step} 925n {input_step} 926n {-input_step}
+ 1025n {-input_step} 1026n {input_step} 1125n {input_step} 1126n {-input_step} 1225n {-input_step} 1226n {input_step}
+ 1625n {input_step} 1626n {-input_step} 2025n {-input_step} 2026n {input_step} 2425n {input_step} 2426n {-input_step}
+ 2825n {-input_step} 2826n {input_step} 3225n {input_step} 3226n {-input_step})
rhold step_source vneg 10

.control
set num_threads=1

* Set vnull to the divider's null at this corner
* The comparator's inputs draw no current in an operating point, so it is the static null.
echo "comparator with the divider: finding the divider's null"
op
let input_v = v(vfb) - v(vzero)
let step_v = v(step_source) - v(null_source)
let null_v = @vnull[dc] - input_v * 139 / 70 + step_v
alter vnull dc = null_v
op
let input_mv = (v(vfb) - v(vzero)) * 1e3
echo "comparator with the divider: input at the first step"
print input_mv

echo "comparator with the divider: decisions every cycle, then in hold, for 3.65 us"
save v(clk) v(cmp_clk) v(go) v(vfb) v(vzero) v(vneg) v(vdd) v(hold) v(xdivider.top) i(vcomparator)
tran 0.1n 3.65u
write comparator_divider.raw v(clk) v(cmp_clk) v(go) v(vfb) v(vzero) v(vneg) v(vdd) v(hold) v(xdivider.top) i(vcomparator)
.endc
.end
