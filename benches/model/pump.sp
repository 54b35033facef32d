Model pump and clock generator characterisation
.param hold=0 go_level={vdd} enable_level={vdd} hold_mode_level=0

* Supplies, one for the pump and one for the clock generator
Vdd_pump vdd_pump 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* Clock at 10 MHz through a kit buffer, rising at 50 ns + k * 100 ns
Vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xclk clk_in 0 0 vdd_bench vdd_bench CLK sky130_fd_sc_hd__buf_2

* Enables and go through kit buffers
Venable enable_in 0 pwl(0 0 20n 0 21n {enable_level})
Xbias enable_in 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__buf_2
Xpump_en enable_in 0 0 vdd_bench vdd_bench pump_en sky130_fd_sc_hd__buf_2
Vgo go_in 0 pwl(0 0 20n 0 21n {go_level})
Xgo go_in 0 0 vdd_bench vdd_bench go sky130_fd_sc_hd__buf_2
* hold rises just after a CLK rising edge, as the sequencer raises it, once the clock runs
Vhold_mode hold_mode_in 0 pwl(0 0 250n 0 251n {hold_mode_level})
Xhold_mode hold_mode_in 0 0 vdd_bench vdd_bench hold_mode sky130_fd_sc_hd__buf_2
Xclkgen vdd_clock 0 CLK bias_en pump_en hold_mode go cmp_clk ph1 ph2 nbias_clkgen
Xcmp_load cmp_clk 0 0 vdd_bench vdd_bench cmp_reset sky130_fd_sc_hd__inv_1

* Pump and its deep n-well diodes, output held through 10 ohm
.include spice/nbias_pump_wells.spice
Xpump vdd_pump 0 ph1 ph2 VNEG nbias_pump
Xpump_wells vdd_pump 0 VNEG nbias_pump_wells
Vhold held 0 {hold}
Rhold held VNEG 10
Cload VNEG 0 100p

* Pump eight cycles from 0.45 us at each level, sixteen transfers
* The level names keep the centivolt digits: pump_charge_050_pc is the charge at -0.50 V.
.control
set num_threads=1
save i(Vhold) i(Vdd_pump) i(Vdd_clock) v(CLK) v(ph1) v(ph2) v(cmp_clk)
foreach level 000 025 050 075 100
  let held_v = -$level / 100
  alterparam hold = $&held_v
  reset
  echo "pump: output held at $&held_v V"
  tran 0.1n 1.25u
  meas tran q_out integ i(Vhold) from=0.45u to=1.25u
  meas tran q_supply integ i(Vdd_pump) from=0.45u to=1.25u
  meas tran q_clock integ i(Vdd_clock) from=0.45u to=1.25u
  let charge_pc = -q_out / 16 * 1e12
  let supply_pc = -q_supply / 16 * 1e12
  let clock_pc = -q_clock / 8 * 1e12
  echo "pump_charge_{$level}_pc = $&charge_pc"
  echo "pump_supply_{$level}_pc = $&supply_pc"
  echo "clkgen_enabled_{$level}_pc = $&clock_pc"
  if $level = 000
    let half = vecmax(v(CLK)) / 2
    meas tran clk_rise when v(CLK)=$&half rise=1 from=0.84u
    meas tran clk_fall when v(CLK)=$&half fall=1 from=0.84u
    meas tran ph1_rise when v(ph1)=$&half rise=1 from=0.84u
    meas tran ph2_rise when v(ph2)=$&half rise=1 from=0.9u
    let pump_handover_rise_ns = (ph1_rise - clk_rise) * 1e9
    let pump_handover_fall_ns = (ph2_rise - clk_fall) * 1e9
    print pump_handover_rise_ns pump_handover_fall_ns
  end
  destroy all
end

* Hold the pump with go low, then in hold mode, then power the blocks down
echo "pump: go low, output held at -1.0 V"
alterparam hold = -1.0
alterparam go_level = 0
reset
tran 0.5n 1.25u
meas tran q_clock integ i(Vdd_clock) from=0.45u to=1.25u
meas tran q_pump integ i(Vdd_pump) from=0.45u to=1.25u
let clkgen_strobe_pc = -q_clock / 8 * 1e12
let pump_idle_na = -q_pump / 0.8u * 1e9
print clkgen_strobe_pc pump_idle_na
destroy all

* Take the clock generator's current between two strobes
* The window runs from 5 ns after one comparator clock pulse ends to 5 ns before the next
* starts, so it holds no strobe; a clock generator without hold mode strobes every cycle
* and leaves only the CLK high half.
echo "pump: hold mode, go low, output held at -1.0 V"
alterparam hold_mode_level = {vdd}
reset
tran 0.5n 2.05u
let half = vecmax(v(CLK)) / 2
meas tran strobe_start when v(cmp_clk)=$&half rise=1 from=0.45u
meas tran strobe_end when v(cmp_clk)=$&half fall=1 from=$&strobe_start
meas tran strobe_next when v(cmp_clk)=$&half rise=1 from=$&strobe_end
let window_start = strobe_end + 5n
let window_end = strobe_next - 5n
meas tran q_hold integ i(Vdd_clock) from=$&window_start to=$&window_end
let clkgen_hold_na = -q_hold / (window_end - window_start) * 1e9
let clkgen_strobe_period_cycles = (strobe_next - strobe_start) / 100n
print clkgen_hold_na clkgen_strobe_period_cycles
destroy all
alterparam hold_mode_level = 0

echo "pump: powered down, output held at ground"
alterparam hold = 0
alterparam enable_level = 0
reset
tran 0.5n 1.25u
meas tran q_clock integ i(Vdd_clock) from=0.45u to=1.25u
meas tran q_pump integ i(Vdd_pump) from=0.45u to=1.25u
let clkgen_powerdown_na = -q_clock / 0.8u * 1e9
let pump_powerdown_na = -q_pump / 0.8u * 1e9
print clkgen_powerdown_na pump_powerdown_na
.endc
.end
