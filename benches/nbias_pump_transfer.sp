Pump charge per transfer into a held -1.0 V

* Supplies, the pump's own and the bench drivers'
Vdd_pump vdd_pump 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* Drive the phases through kit buffers with the clock generator's handover
* Each phase rises 0.7 ns before the other falls, the dead time of nbias_clkgen.
Vph1 ph1_in 0 pulse(0 {vdd} 10n 0.2n 0.2n 50.5n 100n)
Vph2 ph2_in 0 pulse(0 {vdd} 60n 0.2n 0.2n 50.5n 100n)
Xph1 ph1_in 0 0 vdd_bench vdd_bench ph1 sky130_fd_sc_hd__buf_2
Xph2 ph2_in 0 0 vdd_bench vdd_bench ph2 sky130_fd_sc_hd__buf_2
Cph1 ph1 0 15f
Cph2 ph2 0 15f

* Place the pump
Xpump vdd_pump 0 ph1 ph2 VNEG nbias_pump

* Hold the output at -1.0 V with the generator's load
Vhold held 0 -1.0
Rhold held VNEG 10
Cload VNEG 0 100p
Cwire VNEG 0 60f

.control
set num_threads=1
save i(Vhold) i(Vdd_pump) v(VNEG) v(xpump.t1) v(xpump.t2)
echo "pump transfer: output held at -1.0 V, ten cycles from 1.05 us"
tran 0.05n 2.05u
meas tran q_out integ i(Vhold) from=1.05u to=2.05u
meas tran q_supply integ i(Vdd_pump) from=1.05u to=2.05u
let charge_pc = -q_out / 20 * 1e12
let supply_ratio = q_supply / q_out
let window = (time >= 1.05u)
let forward_mv = 1000 * vecmax(max(v(VNEG) - v(xpump.t1), v(VNEG) - v(xpump.t2)) * window)
print charge_pc supply_ratio forward_mv
.endc
.end
