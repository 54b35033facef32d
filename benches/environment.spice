* Nbias bench environment

* Feed the supply and the reference
vdd vdd 0 pwl(0 {supply_start} {supply_ramp} {vdd})
* Feed the bench's own gates apart, so that i(vdd) is the generator's current alone
vbench bench_supply 0 pwl(0 {supply_start} {supply_ramp} {vdd})
* Ramp the reference with the supply, as a reference on the same rail would
vref reference_source 0 pwl(0 {vref*supply_start/vdd} {supply_ramp} {vref})
rreference reference_source vref 2k

* Drive clock and controls through their source impedance
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 bench_supply bench_supply clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clk 300
cclk clk 0 100f
ren enable_source en 300
cen en 0 50f
rrst reset_source rst_n 300
crst rst_n 0 50f

* Place the generator
xdut vdd 0 vref clk rst_n en ready vneg nbias

* Load READY with a kit gate
xready_load ready 0 0 bench_supply bench_supply ready_bar sky130_fd_sc_hd__inv_1

* Load the wells
.param well_capacitance=100p
cwell vneg 0 {well_capacitance}
* Clear the diode's internal series resistance, which the kit sets near 1e-12 ohm
* and which makes ngspice give a garbage junction current
xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0
* Scale the leakage with the supply, and start it once the reset has clamped the output
* The well junctions that the sink stands for are reverse-biased by the supply itself, so
* while the supply ramps they leak in proportion. A bench that starts at full supply holds
* the sink off until 300 ns, because a sink on the output unclamped at the operating point
* would charge it above ground.
bload 0 vneg i = {iload} * v(vdd) / {vdd} * (({supply_start} < {vdd}) ? 1 : min(max((time - 300e-9) / 100e-9, 0), 1))
