Divider null and reference current

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k

* Enable through a kit buffer
Venable enable_in 0 {vdd}
Xenable enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* Output driven by the sweep
Vneg_source vneg 0 dc -0.98

Xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider

.control
set num_threads=1
echo "divider null: sweeping VNEG"
dc Vneg_source -0.96 -1.01 -0.0005
meas dc vnull_v find v(vneg) when v(vfb)=0
let null_mv = vnull_v * 1000
print null_mv
meas dc vreference_v find v(vref_source) when v(vfb)=0
let null_above_reference_mv = (vnull_v + vreference_v) * 1000
print null_above_reference_mv
meas dc vtop_v find v(xdivider.top) when v(vfb)=0
let switch_drop_mv = (vreference_v - vtop_v) * 1000
print switch_drop_mv
meas dc iref_enabled_a find i(Vref_source) when v(vfb)=0
let iref_enabled_ua = -iref_enabled_a * 1e6
print iref_enabled_ua
.endc
.end
