Pump charge per transfer at five held output levels
.param hold=0

* Supplies, one for the pump so its current can be read
Vdd_pump vdd_pump 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* Clock at 10 MHz and enables through kit buffers, every cycle enabled
Vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_bench vdd_bench CLK sky130_fd_sc_hd__buf_2
Venable en_in 0 pwl(0 0 20n 0 21n {vdd})
Xbias en_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Xpump_en en_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2
Xgo en_in 0 0 vdd_bench vdd_bench go sky130_fd_sc_hd__buf_2
Xclkgen vdd_clock 0 CLK bias_en pump_en 0 go cmp_clk ph1 ph2 nbias_clkgen
Xcmp_load cmp_clk 0 0 vdd_bench vdd_bench cmp_reset sky130_fd_sc_hd__inv_1

* Pump with its output held through 10 ohm
Xpump vdd_pump 0 ph1 ph2 VNEG nbias_pump
Vhold held 0 {hold}
Rhold held VNEG 10
Cload VNEG 0 100p

* Charge, supply ratio and forward bias over ten cycles at each level
* The level names keep the millivolt digits: charge050_pc is the charge at -0.50 V.
.control
set num_threads=1
save i(Vhold) i(Vdd_pump) i(Vdd_clock) v(VNEG) v(xpump.t1) v(xpump.t2)
foreach level 0 025 050 075 100
  let held_v = -$level / 100
  let depth_mv = $level * 10
  alterparam hold = $&held_v
  reset
  echo "pump charge: output held $&depth_mv mV below ground, ten cycles from 1.05 us"
  tran 0.05n 2.05u
  meas tran q_out integ i(Vhold) from=1.05u to=2.05u
  meas tran q_supply integ i(Vdd_pump) from=1.05u to=2.05u
  let charge_pc = -q_out / 20 * 1e12
  let supply_ratio = q_supply / q_out
  let window = (time >= 1.05u)
  let forward_mv = 1000 * vecmax(max(v(VNEG) - v(xpump.t1), v(VNEG) - v(xpump.t2)) * window)
  echo "charge{$level}_pc = $&charge_pc"
  echo "supply_ratio{$level} = $&supply_ratio"
  echo "forward{$level}_mv = $&forward_mv"
  if $level = 0
    meas tran q_clock integ i(Vdd_clock) from=1.05u to=2.05u
    let clkgen_enabled_ua = -q_clock / 1u * 1e6
    print clkgen_enabled_ua
  end
  destroy all
end
.endc
.end
