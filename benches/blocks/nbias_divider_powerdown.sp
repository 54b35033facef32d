Divider current in power-down

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k

* Enable held low through a kit buffer
Venable enable_in 0 0
Xenable enable_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* Output clamped at ground
Rneg vneg 0 1k
Cload vneg 0 100p

Xdivider vdd 0 vref bias_en vneg vfb vzero nbias_divider

.control
set num_threads=1
save i(Vref_source) v(vfb) v(xdivider.top)
echo "divider power-down: settling"
tran 10n 10u
meas tran iref_a avg i(Vref_source) from=5u to=10u
* A negative figure is junction leakage that flows back into the reference
let iref_powerdown_pa = -iref_a * 1e12
print iref_powerdown_pa
meas tran vfb_powerdown_v avg v(vfb) from=5u to=10u
meas tran vtop_powerdown_v avg v(xdivider.top) from=5u to=10u
.endc
.end
