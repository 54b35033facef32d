Nbias release bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n
.param enable_fall=9u reset_fall=1

* Regulate, then release
* The clamp holds the output for eight cycles after the reset, and the pump then wakes it
* from ground, within 7 us at the slow corner, before EN falls.
* Set reset_fall in place of enable_fall to release by RST_N.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd} {reset_fall} {vdd} {reset_fall+1n} 0)
ven enable_source 0 pwl(0 {vdd} {enable_fall} {vdd} {enable_fall+1n} 0)

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(rst_n) v(ready) i(vdd) v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.clamp_on) v(xdut.bias_en) v(xdut.pump_en)
tran 1n 12.5u
write release.raw v(vneg) v(clk) v(en) v(rst_n) v(ready) i(vdd) v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.clamp_on) v(xdut.bias_en) v(xdut.pump_en)
.endc
.end
