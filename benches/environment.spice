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
cwell vneg 0 100p
* Clear the diode's internal series resistance, which the kit sets near 1e-12 ohm
* and which makes ngspice give a garbage junction current
xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0
* Start the leakage once the reset has clamped the output
* A leakage sink with the output unbiased would charge it above ground.
iload 0 vneg pwl(0 0 300n 0 400n {iload})
