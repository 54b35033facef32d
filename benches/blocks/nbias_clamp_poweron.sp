Clamp at power-on

.param ramp=10u
.csparam ramp={ramp}

* Ramp the supply from 0
Vdd vdd 0 dc 0 pwl(0 0 1u 0 {1u + ramp} {vdd})

* clamp_on follows the supply through a kit buffer
Xbuffer vdd 0 0 vdd vdd clamp_on sky130_fd_sc_hd__buf_2

* Wells: load, junction and coupling from nodes that rise with the supply
* (both flying capacitors with their bottom plates high, and the deep n-well)
Cload vneg 0 100p
Xwell vneg 0 sky130_fd_pr__diode_pw2nd_05v5 area=1000 perim=130 rs_int=0
Ccouple vdd vneg 5p

* Scale the 1 uA leakage sink with the supply
* The well junctions that it stands for are reverse-biased by the supply itself.
Bsink 0 vneg i = 1u * v(vdd) / {vdd}

Xclamp vdd 0 clamp_on vneg nbias_clamp

.control
set num_threads=1
save v(vdd) v(vneg) v(clamp_on) v(xclamp.gate) v(xclamp.gate_b) v(xclamp.clamp_on_b)
echo "clamp power-on: supply ramp over $&ramp s"
let stop = 1u + ramp * 1.5
let step = ramp / 2000
let last = stop - 2 * step
tran $&step $&stop
write clamp_poweron.raw v(vdd) v(vneg) v(clamp_on) v(xclamp.gate) v(xclamp.gate_b)
meas tran vneg_peak_v max v(vneg)
meas tran vneg_low_v min v(vneg)
meas tran vneg_end_v find v(vneg) at=$&last
let vneg_peak_mv = vneg_peak_v * 1000
let vneg_low_mv = vneg_low_v * 1000
let vneg_end_mv = vneg_end_v * 1000
print vneg_peak_mv
print vneg_low_mv
print vneg_end_mv
meas tran t_gate_up when v(xclamp.gate)=0.9 rise=1
meas tran vdd_at_gate_up find v(vdd) when v(xclamp.gate)=0.9 rise=1
meas tran vgate_end_v find v(xclamp.gate) at=$&last
meas tran vgate_b_end_v find v(xclamp.gate_b) at=$&last
meas tran vdd_end_v find v(vdd) at=$&last
let gate_below_vdd_mv = (vdd_end_v - vgate_end_v) * 1000
print gate_below_vdd_mv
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
