Pump wake-up with every cycle enabled

* Supplies, one for each block and one for the bench drivers
Vdd_pump vdd_pump 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* Clock at 10 MHz and enables through kit buffers
Vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_bench vdd_bench CLK sky130_fd_sc_hd__buf_2
Venable en_in 0 pwl(0 0 20n 0 21n {vdd})
Xbias en_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Xpump_en en_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2
Xgo en_in 0 0 vdd_bench vdd_bench go sky130_fd_sc_hd__buf_2

* Device under test, comparator clock input as load
Xclkgen vdd_clock 0 CLK bias_en pump_en 0 go cmp_clk ph1 ph2 nbias_clkgen
Xcmp_load cmp_clk 0 0 vdd_bench vdd_bench cmp_reset sky130_fd_sc_hd__inv_1
Xpump vdd_pump 0 ph1 ph2 VNEG nbias_pump

* Output load: wells, well junction, leakage into VNEG
Cload VNEG 0 100p
Xwell VNEG 0 sky130_fd_pr__diode_pw2nd_05v5 area=2500 perim=200 rs_int=0
Iload 0 VNEG pwl(0 0 50n 1u)

.control
set num_threads=1
save v(VNEG) v(xpump.t1) v(xpump.t2) i(Vdd_pump)
echo "pump wake-up: 0 to -0.94 V"
tran 0.1n 8u
meas tran t_cross when v(VNEG)=-0.94 fall=1
let cycles = (t_cross - 50n) / 100n
let t_wake_us = (t_cross - 50n) * 1e6
print t_wake_us cycles
meas tran vneg_end_v find v(VNEG) at=8u
let window = (time le t_cross)
let forward_mv = 1000 * vecmax(max(v(VNEG) - v(xpump.t1), v(VNEG) - v(xpump.t2)) * window)
print forward_mv
meas tran q_pump integ i(Vdd_pump) from=50n to=t_cross
let supply_ratio = -q_pump / (100p * 0.94)
print supply_ratio
.endc
.end
