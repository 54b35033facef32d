Divider threshold during wake-up

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k

* Enable at 1 us through a kit buffer
Venable enable_in 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
Xenable enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* Output ramp from ground at the pump's wake-up rate, held at -1.0 V
Vneg_source vneg_drive 0 dc 0 pwl(0 0 1.2u 0 6.2u -1.0 40u -1.0)
Rneg vneg_drive vneg 1k
Cload vneg 0 100p

Xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider

.control
set num_threads=1
save v(vneg) v(vfb)

echo "divider wake-up: static null"
dc Vneg_source -0.96 -1.01 -0.0005
meas dc vnull_static_v find v(vneg) when v(vfb)=0
meas dc vfb_static_v find v(vfb) when v(vneg)=-1.0

echo "divider wake-up: enable with the output ramping from ground"
tran 2n 40u
meas tran vnull_ramp_v find v(vneg) when v(vfb)=0 fall=1 td=1.1u
let threshold_error_mv = (vnull_ramp_v - dc1.vnull_static_v) * 1000
print threshold_error_mv
* Compare vfb 1.3 us after the ramp ends, once the bench's own 100 ns output
* pole has settled, with vfb 34 us later; refer both to the output (times two)
meas tran vfb_early_v find v(vfb) at=7.5u
meas tran vfb_late_v find v(vfb) at=40u
let tail_mv = (vfb_early_v - vfb_late_v) * 2000
print tail_mv
let settle_error_mv = (vfb_late_v - dc1.vfb_static_v) * 2000
print settle_error_mv
meas tran vfb_step_v max v(vfb) from=0.9u to=1.5u
.endc
.end
