Pump charge per transfer at five held output levels

* Supplies, one for each pump so its current can be read
Vdd_clock vdd_clock 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* Clock at 10 MHz and enables through kit buffers, every cycle enabled
Vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_bench vdd_bench CLK sky130_fd_sc_hd__buf_2
Venable en_in 0 pwl(0 0 20n 0 21n {vdd})
Xbias en_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Xpump_en en_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2
Xgo en_in 0 0 vdd_bench vdd_bench go sky130_fd_sc_hd__buf_2
Xclkgen vdd_clock 0 CLK bias_en pump_en go cmp_clk ph1 ph2 nbias_clkgen
Xcmp_load cmp_clk 0 0 vdd_bench vdd_bench cmp_reset sky130_fd_sc_hd__inv_1

* Pump with its output held at 0.00 V through 10 ohm
Vdd_pump0 vdd_pump0 0 {vdd}
Xpump0 vdd_pump0 0 ph1 ph2 vneg0 nbias_pump
Vhold0 hold0 0 0.0
Rhold0 hold0 vneg0 10
Cload0 vneg0 0 100p

* Pump with its output held at -0.25 V through 10 ohm
Vdd_pump025 vdd_pump025 0 {vdd}
Xpump025 vdd_pump025 0 ph1 ph2 vneg025 nbias_pump
Vhold025 hold025 0 -0.25
Rhold025 hold025 vneg025 10
Cload025 vneg025 0 100p

* Pump with its output held at -0.50 V through 10 ohm
Vdd_pump050 vdd_pump050 0 {vdd}
Xpump050 vdd_pump050 0 ph1 ph2 vneg050 nbias_pump
Vhold050 hold050 0 -0.5
Rhold050 hold050 vneg050 10
Cload050 vneg050 0 100p

* Pump with its output held at -0.75 V through 10 ohm
Vdd_pump075 vdd_pump075 0 {vdd}
Xpump075 vdd_pump075 0 ph1 ph2 vneg075 nbias_pump
Vhold075 hold075 0 -0.75
Rhold075 hold075 vneg075 10
Cload075 vneg075 0 100p

* Pump with its output held at -1.00 V through 10 ohm
Vdd_pump100 vdd_pump100 0 {vdd}
Xpump100 vdd_pump100 0 ph1 ph2 vneg100 nbias_pump
Vhold100 hold100 0 -1.0
Rhold100 hold100 vneg100 10
Cload100 vneg100 0 100p

* Charge, supply ratio, forward bias and stress over ten cycles
.control
set num_threads=1
save i(Vhold0) i(Vdd_pump0) v(vneg0) v(xpump0.t1) v(xpump0.t2) v(xpump0.b1) v(xpump0.b2) v(xpump0.w1) v(xpump0.w2) v(xpump0.phb1) v(xpump0.phb2) v(vdd_pump0) i(Vhold025) i(Vdd_pump025) v(vneg025) v(xpump025.t1) v(xpump025.t2) v(xpump025.b1) v(xpump025.b2) v(xpump025.w1) v(xpump025.w2) v(xpump025.phb1) v(xpump025.phb2) v(vdd_pump025) i(Vhold050) i(Vdd_pump050) v(vneg050) v(xpump050.t1) v(xpump050.t2) v(xpump050.b1) v(xpump050.b2) v(xpump050.w1) v(xpump050.w2) v(xpump050.phb1) v(xpump050.phb2) v(vdd_pump050) i(Vhold075) i(Vdd_pump075) v(vneg075) v(xpump075.t1) v(xpump075.t2) v(xpump075.b1) v(xpump075.b2) v(xpump075.w1) v(xpump075.w2) v(xpump075.phb1) v(xpump075.phb2) v(vdd_pump075) i(Vhold100) i(Vdd_pump100) v(vneg100) v(xpump100.t1) v(xpump100.t2) v(xpump100.b1) v(xpump100.b2) v(xpump100.w1) v(xpump100.w2) v(xpump100.phb1) v(xpump100.phb2) v(vdd_pump100) v(ph1) v(ph2) i(Vdd_clock)
tran 0.05n 2.05u
echo "pump charge: ten cycles from 1.05 us"
meas tran q_clock integ i(Vdd_clock) from=1.05u to=2.05u
let clkgen_enabled_ua = -q_clock / 1u * 1e6
print clkgen_enabled_ua
let window = (time >= 1.05u)
meas tran q_out0 integ i(Vhold0) from=1.05u to=2.05u
meas tran q_dd0 integ i(Vdd_pump0) from=1.05u to=2.05u
let charge0_pc = -q_out0 / 20 * 1e12
let supply_ratio0 = q_dd0 / q_out0
let forward0_mv = 1000 * vecmax(max(v(vneg0) - v(xpump0.t1), v(vneg0) - v(xpump0.t2)) * window)
print charge0_pc supply_ratio0 forward0_mv
let stress0_v = 0
let pair = vecmax(abs(v(vdd_pump0) - v(xpump0.b1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump0) - v(xpump0.b2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump0) - v(ph1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump0) - v(ph2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump0) - v(xpump0.phb1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump0) - v(xpump0.phb2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vneg0) - v(xpump0.t1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(vneg0) - v(xpump0.t2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.b1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.b2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(ph1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(ph2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.phb1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.phb2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.t1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.t2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.w1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump0.w2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.b1) - v(xpump0.phb1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.b2) - v(xpump0.phb2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(ph1) - v(xpump0.phb1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(ph2) - v(xpump0.phb2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.t1) - v(xpump0.t2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.t1) - v(xpump0.w1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.t1) - v(xpump0.w2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.t2) - v(xpump0.w1)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
let pair = vecmax(abs(v(xpump0.t2) - v(xpump0.w2)) * window)
let stress0_v = (stress0_v gt pair) * stress0_v + (stress0_v le pair) * pair
print stress0_v
meas tran q_out025 integ i(Vhold025) from=1.05u to=2.05u
meas tran q_dd025 integ i(Vdd_pump025) from=1.05u to=2.05u
let charge025_pc = -q_out025 / 20 * 1e12
let supply_ratio025 = q_dd025 / q_out025
let forward025_mv = 1000 * vecmax(max(v(vneg025) - v(xpump025.t1), v(vneg025) - v(xpump025.t2)) * window)
print charge025_pc supply_ratio025 forward025_mv
let stress025_v = 0
let pair = vecmax(abs(v(vdd_pump025) - v(xpump025.b1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump025) - v(xpump025.b2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump025) - v(ph1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump025) - v(ph2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump025) - v(xpump025.phb1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump025) - v(xpump025.phb2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vneg025) - v(xpump025.t1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(vneg025) - v(xpump025.t2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.b1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.b2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(ph1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(ph2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.phb1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.phb2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.t1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.t2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.w1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump025.w2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.b1) - v(xpump025.phb1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.b2) - v(xpump025.phb2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(ph1) - v(xpump025.phb1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(ph2) - v(xpump025.phb2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.t1) - v(xpump025.t2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.t1) - v(xpump025.w1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.t1) - v(xpump025.w2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.t2) - v(xpump025.w1)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
let pair = vecmax(abs(v(xpump025.t2) - v(xpump025.w2)) * window)
let stress025_v = (stress025_v gt pair) * stress025_v + (stress025_v le pair) * pair
print stress025_v
meas tran q_out050 integ i(Vhold050) from=1.05u to=2.05u
meas tran q_dd050 integ i(Vdd_pump050) from=1.05u to=2.05u
let charge050_pc = -q_out050 / 20 * 1e12
let supply_ratio050 = q_dd050 / q_out050
let forward050_mv = 1000 * vecmax(max(v(vneg050) - v(xpump050.t1), v(vneg050) - v(xpump050.t2)) * window)
print charge050_pc supply_ratio050 forward050_mv
let stress050_v = 0
let pair = vecmax(abs(v(vdd_pump050) - v(xpump050.b1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump050) - v(xpump050.b2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump050) - v(ph1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump050) - v(ph2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump050) - v(xpump050.phb1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump050) - v(xpump050.phb2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vneg050) - v(xpump050.t1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(vneg050) - v(xpump050.t2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.b1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.b2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(ph1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(ph2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.phb1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.phb2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.t1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.t2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.w1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump050.w2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.b1) - v(xpump050.phb1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.b2) - v(xpump050.phb2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(ph1) - v(xpump050.phb1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(ph2) - v(xpump050.phb2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.t1) - v(xpump050.t2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.t1) - v(xpump050.w1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.t1) - v(xpump050.w2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.t2) - v(xpump050.w1)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
let pair = vecmax(abs(v(xpump050.t2) - v(xpump050.w2)) * window)
let stress050_v = (stress050_v gt pair) * stress050_v + (stress050_v le pair) * pair
print stress050_v
meas tran q_out075 integ i(Vhold075) from=1.05u to=2.05u
meas tran q_dd075 integ i(Vdd_pump075) from=1.05u to=2.05u
let charge075_pc = -q_out075 / 20 * 1e12
let supply_ratio075 = q_dd075 / q_out075
let forward075_mv = 1000 * vecmax(max(v(vneg075) - v(xpump075.t1), v(vneg075) - v(xpump075.t2)) * window)
print charge075_pc supply_ratio075 forward075_mv
let stress075_v = 0
let pair = vecmax(abs(v(vdd_pump075) - v(xpump075.b1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump075) - v(xpump075.b2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump075) - v(ph1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump075) - v(ph2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump075) - v(xpump075.phb1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump075) - v(xpump075.phb2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vneg075) - v(xpump075.t1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(vneg075) - v(xpump075.t2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.b1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.b2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(ph1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(ph2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.phb1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.phb2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.t1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.t2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.w1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump075.w2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.b1) - v(xpump075.phb1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.b2) - v(xpump075.phb2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(ph1) - v(xpump075.phb1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(ph2) - v(xpump075.phb2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.t1) - v(xpump075.t2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.t1) - v(xpump075.w1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.t1) - v(xpump075.w2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.t2) - v(xpump075.w1)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
let pair = vecmax(abs(v(xpump075.t2) - v(xpump075.w2)) * window)
let stress075_v = (stress075_v gt pair) * stress075_v + (stress075_v le pair) * pair
print stress075_v
meas tran q_out100 integ i(Vhold100) from=1.05u to=2.05u
meas tran q_dd100 integ i(Vdd_pump100) from=1.05u to=2.05u
let charge100_pc = -q_out100 / 20 * 1e12
let supply_ratio100 = q_dd100 / q_out100
let forward100_mv = 1000 * vecmax(max(v(vneg100) - v(xpump100.t1), v(vneg100) - v(xpump100.t2)) * window)
print charge100_pc supply_ratio100 forward100_mv
let stress100_v = 0
let pair = vecmax(abs(v(vdd_pump100) - v(xpump100.b1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump100) - v(xpump100.b2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump100) - v(ph1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump100) - v(ph2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump100) - v(xpump100.phb1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vdd_pump100) - v(xpump100.phb2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vneg100) - v(xpump100.t1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(vneg100) - v(xpump100.t2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.b1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.b2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(ph1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(ph2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.phb1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.phb2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.t1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.t2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.w1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(0 - v(xpump100.w2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.b1) - v(xpump100.phb1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.b2) - v(xpump100.phb2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(ph1) - v(xpump100.phb1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(ph2) - v(xpump100.phb2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.t1) - v(xpump100.t2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.t1) - v(xpump100.w1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.t1) - v(xpump100.w2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.t2) - v(xpump100.w1)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
let pair = vecmax(abs(v(xpump100.t2) - v(xpump100.w2)) * window)
let stress100_v = (stress100_v gt pair) * stress100_v + (stress100_v le pair) * pair
print stress100_v
.endc
.end
