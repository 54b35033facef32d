Divider step response

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k

* Enable through a kit buffer
Venable enable_in 0 {vdd}
Xenable enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* Output at the null, stepped 20 mV down in 1 ns at 1 us
Vneg_source vneg_drive 0 dc -0.986 pwl(0 -0.986 1u -0.986 1.001u -1.006)
Rneg vneg_drive vneg 10

Xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider

.control
set num_threads=1
save v(vneg) v(vfb)

echo "divider step: low-frequency division from a sweep"
dc Vneg_source -0.976 -0.996 -0.02
let ratio_dc = (v(vfb)[1] - v(vfb)[0]) / (v(vneg)[1] - v(vneg)[0])
print ratio_dc

echo "divider step: 20 mV output step"
tran 1n 4u
meas tran vfb_before_v find v(vfb) at=0.99u
meas tran vneg_before_v find v(vneg) at=0.99u
meas tran vneg_after_v find v(vneg) at=1.04u
meas tran vfb_40ns_v find v(vfb) at=1.04u
meas tran vfb_200ns_v find v(vfb) at=1.2u
meas tran vfb_2us_v find v(vfb) at=3u
let ratio_40ns = (vfb_40ns_v - vfb_before_v) / (vneg_after_v - vneg_before_v)
let ratio_200ns = (vfb_200ns_v - vfb_before_v) / (vneg_after_v - vneg_before_v)
let ratio_2us = (vfb_2us_v - vfb_before_v) / (vneg_after_v - vneg_before_v)
print ratio_40ns
print ratio_200ns
print ratio_2us
let ratio_error_40ns_pct = (ratio_40ns / dc1.ratio_dc - 1) * 100
let ratio_error_2us_pct = (ratio_2us / dc1.ratio_dc - 1) * 100
print ratio_error_40ns_pct
print ratio_error_2us_pct
.endc
.end
