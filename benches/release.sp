Nbias release bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n
.param enable_fall=7u reset_fall=1

* Regulate, then release
* The reset clamps the output for three cycles, so the pump recovers before EN falls.
* Set reset_fall in place of enable_fall to release by RST_N.
vrst reset_source 0 pwl(0 0 150n 0 151n {vdd} {reset_fall} {vdd} {reset_fall+1n} 0)
ven enable_source 0 pwl(0 {vdd} {enable_fall} {vdd} {enable_fall+1n} 0)
.ic v(vneg)=-1.0

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(rst_n) v(ready) i(vdd) v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.clamp_on)
tran 1n 10u
write release.raw v(vneg) v(clk) v(en) v(rst_n) v(ready) i(vdd) v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.clamp_on)
.endc
.end
