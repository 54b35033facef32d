Clock generator timing and supply current

* Supplies
Vdd_clock vdd_clock 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vdd_pump vdd_pump 0 {vdd}
* The clock buffer has its own source, since the CLK pin drives the gated clock node
Vdd_source vdd_source 0 {vdd}

* Clock at 10 MHz through a kit buffer, rising at 50 ns + k * 100 ns
Vclk clk_in 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_source vdd_source CLK sky130_fd_sc_hd__buf_2

* Enables through kit buffers
* bias_en rises while CLK is low, falls with pump_en at 3.26 us while CLK is high
Vbias bias_in 0 pwl(0 0 120n 0 121n {vdd} 3.26u {vdd} 3.261u 0)
Xbias bias_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Vpump_en pump_en_in 0 pwl(0 0 320n 0 321n {vdd} 3.26u {vdd} 3.261u 0)
Xpump_en pump_en_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2
* go high for pump cycles, low from 1.02 us to 3.12 us for the ungated current
Vgo go_in 0 pwl(0 {vdd} 1.02u {vdd} 1.021u 0 3.12u 0 3.121u {vdd})
Xgo go_in 0 0 vdd_bench vdd_bench go sky130_fd_sc_hd__buf_2

* Device under test, loaded by the comparator clock input and the pump
Xclkgen vdd_clock 0 CLK bias_en pump_en 0 go cmp_clk ph1 ph2 nbias_clkgen
Xcmp_load cmp_clk 0 0 vdd_bench vdd_bench cmp_reset sky130_fd_sc_hd__inv_1
Xpump vdd_pump 0 ph1 ph2 vneg nbias_pump
Vhold hold 0 -1.0
Rhold hold vneg 10
Cload vneg 0 100p

* Read the bottom plates at 10% and 90% of the supply of the corner
.csparam low_supply = {0.1*vdd}
.csparam high_supply = {0.9*vdd}

.control
set num_threads=1
save v(CLK) v(ph1) v(ph2) v(xpump.b1) v(xpump.b2) v(cmp_clk) i(Vdd_clock) i(Vdd_source) v(xclkgen.clock) v(xclkgen.clock_n) v(xclkgen.pump_clock)
tran 0.05n 6u

echo "clock generator: edges after CLK in an enabled cycle (CLK rises at 850 ns)"
meas tran clk_rise when v(CLK)=0.9 rise=1 from=0.84u
meas tran clk_fall when v(CLK)=0.9 fall=1 from=0.84u
meas tran ph1_rise when v(ph1)=0.9 rise=1 from=0.84u
meas tran ph2_fall when v(ph2)=0.9 fall=1 from=0.84u
meas tran ph2_rise when v(ph2)=0.9 rise=1 from=0.9u
meas tran ph1_fall when v(ph1)=0.9 fall=1 from=0.9u
meas tran cmp_fall when v(cmp_clk)=0.9 fall=1 from=0.84u
meas tran cmp_rise when v(cmp_clk)=0.9 rise=1 from=0.9u
let lag_rise_ns = (ph1_rise - clk_rise) * 1e9
let dead_rise_ns = (ph2_fall - ph1_rise) * 1e9
let lag_fall_ns = (ph2_rise - clk_fall) * 1e9
let dead_fall_ns = (ph1_fall - ph2_rise) * 1e9
let cmp_fall_ns = (cmp_fall - clk_rise) * 1e9
let cmp_rise_ns = (cmp_rise - clk_fall) * 1e9
print lag_rise_ns dead_rise_ns lag_fall_ns dead_fall_ns cmp_fall_ns cmp_rise_ns

echo "clock generator: lead of the rising bottom plate inside the pump, from the rising plate leaving"
echo "10% of the supply to the falling plate leaving 90%"
let b1_low = v(xpump.b1) - low_supply
let b2_low = v(xpump.b2) - low_supply
let b1_high = v(xpump.b1) - high_supply
let b2_high = v(xpump.b2) - high_supply
meas tran b1_up when b1_low=0 rise=1 from=0.84u
meas tran b2_down when b2_high=0 fall=1 from=0.84u
meas tran b2_up when b2_low=0 rise=1 from=0.9u
meas tran b1_down when b1_high=0 fall=1 from=0.9u
let plate_lead_rise_ns = (b2_down - b1_up) * 1e9
let plate_lead_fall_ns = (b1_down - b2_up) * 1e9
print plate_lead_rise_ns plate_lead_fall_ns

echo "clock generator: ph1 of the cycle cut by bias_en and pump_en at 3.26 us"
meas tran last_rise when v(ph1)=0.9 rise=1 from=3.2u
meas tran last_fall when v(ph1)=0.9 fall=1 from=3.27u
let last_ph1_ns = (last_fall - last_rise) * 1e9
let normal_ph1_ns = (ph1_fall - ph1_rise) * 1e9
print last_ph1_ns normal_ph1_ns
meas tran ph1_after_stop max v(ph1) from=3.5u to=6u
meas tran ph2_after_stop min v(ph2) from=3.5u to=6u

echo "clock generator: supply current"
meas tran q_enabled integ i(Vdd_clock) from=0.45u to=0.95u
meas tran q_ungated integ i(Vdd_clock) from=1.45u to=2.95u
meas tran q_powerdown integ i(Vdd_clock) from=4u to=6u
let enabled_ua = -q_enabled / 0.5u * 1e6
let ungated_ua = -q_ungated / 1.5u * 1e6
let powerdown_na = -q_powerdown / 2u * 1e9
print enabled_ua ungated_ua powerdown_na

echo "clock generator: clock buffer current, enabled and in power-down"
meas tran q_source_enabled integ i(Vdd_source) from=0.45u to=0.95u
meas tran q_source_powerdown integ i(Vdd_source) from=4u to=6u
let source_enabled_ua = -q_source_enabled / 0.5u * 1e6
let source_powerdown_ua = -q_source_powerdown / 2u * 1e6
print source_enabled_ua source_powerdown_ua

echo "clock generator: internal swing in power-down"
meas tran clock_swing pp v(xclkgen.clock) from=4u to=6u
meas tran clock_n_swing pp v(xclkgen.clock_n) from=4u to=6u
meas tran pump_clock_swing pp v(xclkgen.pump_clock) from=4u to=6u
meas tran cmp_clk_swing pp v(cmp_clk) from=4u to=6u
.endc
.end
