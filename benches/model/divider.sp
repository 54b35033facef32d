Model divider characterisation
.param enable_level={vdd}

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k

* Enable through a kit buffer on its own supply
Vbench vbench 0 {vdd}
Venable enable_in 0 {enable_level}
Xenable enable_in 0 0 vbench vbench bias_en sky130_fd_sc_hd__buf_2

* Output driven by the sweep
Vneg_source vneg 0 dc -0.98

Xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider

.control
set num_threads=1
echo "divider: sweeping VNEG, enabled"
dc Vneg_source -0.90 -1.10 -0.0005
meas dc divider_null_v find v(vneg) when v(vfb)=0
meas dc iref_a find i(Vref_source) when v(vfb)=0
meas dc idd_a find i(Vdd) when v(vfb)=0
let divider_current_ua = -iref_a * 1e6
let divider_na = -idd_a * 1e9
print divider_null_v divider_current_ua divider_na
destroy all

* Power down with the output at ground
echo "divider: powered down, VNEG at ground"
alterparam enable_level = 0
reset
dc Vneg_source 0 -0.01 -0.01
let divider_powerdown_na = -i(Vdd)[0] * 1e9
let divider_reference_na = -i(Vref_source)[0] * 1e9
print divider_powerdown_na divider_reference_na
.endc
.end
