Clamp static currents and on-resistance

* Supplies: the buffer has its own so the cell's supply current stands alone
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Vss vss 0 0

* Clamp off until 12 us, then on
Vclamp clamp_in 0 dc 0 pwl(0 0 12u 0 12.001u {vdd})
Xbuffer clamp_in 0 0 vdd_buffer vdd_buffer clamp_on sky130_fd_sc_hd__buf_2

* Wells held at -1.06 V while off, taken to ground before the clamp turns on,
* then held 50 mV below ground to read the on-resistance
Vneg vneg 0 dc -1.06 pwl(0 -1.06 10u -1.06 11u 0 20u 0 20.1u -0.05)

Xclamp vdd vss clamp_on vneg nbias_clamp

.control
set num_threads=1
save v(vdd) v(vss) v(vneg) v(clamp_on) v(xclamp.gate) v(xclamp.gate_b) v(xclamp.clamp_on_b) i(Vdd) i(Vss) i(Vneg)
echo "clamp static: off at -1.06 V, on at ground, on at -50 mV"
tran 5n 25u

* Read the off state
meas tran vgate_off_v avg v(xclamp.gate) from=5u to=10u
let gate_off_mv = (vgate_off_v + 1.06) * 1000
print gate_off_mv
meas tran idd_off_a avg i(Vdd) from=5u to=10u
meas tran iss_off_a avg i(Vss) from=5u to=10u
meas tran ineg_off_a avg i(Vneg) from=5u to=10u
let shifter_idd_off_na = -idd_off_a * 1e9
let clamp_leakage_na = -iss_off_a * 1e9
let vneg_leakage_na = ineg_off_a * 1e9
print shifter_idd_off_na
print clamp_leakage_na
print vneg_leakage_na
* clamp_leakage_na flows from VSS through the clamp; vneg_leakage_na is all
* that the cell pushes into the wells, the level shifter's leakage included

* Read the on state at ground
meas tran vgate_on_v avg v(xclamp.gate) from=15u to=20u
meas tran idd_on_a avg i(Vdd) from=15u to=20u
let shifter_idd_on_na = -idd_on_a * 1e9
print shifter_idd_on_na

* Read the on-resistance at VGS = VDD + 50 mV
meas tran ion_a avg i(Vneg) from=22u to=25u
let clamp_on_kohm = 0.05 / ion_a / 1000
print clamp_on_kohm
* Find the largest voltage on any terminal pair of each device at -1.06 V
let clamp_max_v = vecmax(abs(v(xclamp.gate) - v(vss)))
let stress_next = vecmax(abs(v(xclamp.gate) - v(vneg)))
let clamp_max_v = (clamp_max_v + stress_next + abs(clamp_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(vss) - v(vneg)))
let clamp_max_v = (clamp_max_v + stress_next + abs(clamp_max_v - stress_next)) / 2
print clamp_max_v
let shift_p_off_max_v = vecmax(abs(v(vdd) - v(clamp_on)))
let stress_next = vecmax(abs(v(vdd) - v(xclamp.gate_b)))
let shift_p_off_max_v = (shift_p_off_max_v + stress_next + abs(shift_p_off_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(clamp_on) - v(xclamp.gate_b)))
let shift_p_off_max_v = (shift_p_off_max_v + stress_next + abs(shift_p_off_max_v - stress_next)) / 2
print shift_p_off_max_v
let shift_p_on_max_v = vecmax(abs(v(vdd) - v(xclamp.clamp_on_b)))
let stress_next = vecmax(abs(v(vdd) - v(xclamp.gate)))
let shift_p_on_max_v = (shift_p_on_max_v + stress_next + abs(shift_p_on_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(xclamp.clamp_on_b) - v(xclamp.gate)))
let shift_p_on_max_v = (shift_p_on_max_v + stress_next + abs(shift_p_on_max_v - stress_next)) / 2
print shift_p_on_max_v
let shift_n_off_max_v = vecmax(abs(v(xclamp.gate_b) - v(xclamp.gate)))
let stress_next = vecmax(abs(v(xclamp.gate_b) - v(vneg)))
let shift_n_off_max_v = (shift_n_off_max_v + stress_next + abs(shift_n_off_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(xclamp.gate) - v(vneg)))
let shift_n_off_max_v = (shift_n_off_max_v + stress_next + abs(shift_n_off_max_v - stress_next)) / 2
print shift_n_off_max_v
let shift_n_on_max_v = vecmax(abs(v(xclamp.gate) - v(xclamp.gate_b)))
let stress_next = vecmax(abs(v(xclamp.gate) - v(vneg)))
let shift_n_on_max_v = (shift_n_on_max_v + stress_next + abs(shift_n_on_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(xclamp.gate_b) - v(vneg)))
let shift_n_on_max_v = (shift_n_on_max_v + stress_next + abs(shift_n_on_max_v - stress_next)) / 2
print shift_n_on_max_v
let inverter_max_v = vecmax(abs(v(vdd) - v(clamp_on)))
let stress_next = vecmax(abs(v(vdd) - v(xclamp.clamp_on_b)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(clamp_on) - v(xclamp.clamp_on_b)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(xclamp.clamp_on_b) - v(vss)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(clamp_on) - v(vss)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
print inverter_max_v
.endc
.end
