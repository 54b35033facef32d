Clamp release

* Supplies
Vdd vdd 0 {vdd}

* Clamp on at 1 us and off again at 3 us, through a kit buffer
Vclamp clamp_in 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Xbuffer clamp_in 0 0 vdd vdd clamp_on sky130_fd_sc_hd__buf_2

* Wells at -1.0 V: load capacitance and the well junction
* Clear the diode's internal series resistance, which the kit sets near 1e-12 ohm
* and which makes ngspice give a garbage junction current
Cload vneg 0 100p
Xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0

* Precharge the wells to -1.0 V, then let go at 0.5 us
* Use a bench switch, not .ic, because the kit diode's junction charge is not
* consistent with an .ic start and lifts the wells by about 0.17 V at t = 0.
Vprecharge precharge 0 -1.0
Vlet_go let_go 0 dc 1 pwl(0 1 0.5u 1 0.51u 0)
Sprecharge precharge vneg let_go 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

Xclamp vdd 0 clamp_on vneg nbias_clamp

.control
set num_threads=1
save v(vdd) v(vneg) v(clamp_in) v(clamp_on) v(xclamp.gate) v(xclamp.gate_b) v(xclamp.clamp_on_b)
echo "clamp release: from -1.0 V"
tran 1n 4u
meas tran vneg_start_v find v(vneg) at=0.99u
meas tran vgate_start_v find v(xclamp.gate) at=0.99u
let gate_off_mv = (vgate_start_v - vneg_start_v) * 1000
print gate_off_mv
meas tran t_clamp_on when v(clamp_on)=0.5*v(vdd) rise=1
meas tran t_gate_on when v(xclamp.gate)=0.5*v(vdd) rise=1
meas tran t_released when v(vneg)=-0.05 rise=1
let release_ns = (t_released - t_clamp_on) * 1e9
let shifter_delay_ns = (t_gate_on - t_clamp_on) * 1e9
print release_ns
print shifter_delay_ns
meas tran vneg_end_v find v(vneg) at=2.9u
let vneg_end_mv = vneg_end_v * 1000
print vneg_end_mv

* Turn the clamp off again with the wells at ground
meas tran t_clamp_off when v(clamp_on)=0.5*v(vdd) fall=1
meas tran t_gate_off when v(xclamp.gate)=0.1*v(vdd) fall=1
let shifter_off_delay_ns = (t_gate_off - t_clamp_off) * 1e9
print shifter_off_delay_ns
meas tran vgate_final_v find v(xclamp.gate) at=4u
* Find the largest voltage on any terminal pair of each device
let clamp_max_v = vecmax(abs(v(xclamp.gate)))
let stress_next = vecmax(abs(v(xclamp.gate) - v(vneg)))
let clamp_max_v = (clamp_max_v + stress_next + abs(clamp_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(vneg)))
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
let stress_next = vecmax(abs(v(xclamp.clamp_on_b)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
let stress_next = vecmax(abs(v(clamp_on)))
let inverter_max_v = (inverter_max_v + stress_next + abs(inverter_max_v - stress_next)) / 2
print inverter_max_v
.endc
.end
