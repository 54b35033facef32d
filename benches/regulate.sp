Nbias regulation bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n

* Start from the regulated level
* The clamp holds the output for eight cycles after the reset, and the pump then wakes it
* from ground. READY and hold rise within 9 us at every corner, before the last 10 us that
* the post reads.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 {vdd}
.ic v(vneg)=-1.0

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) v(xdut.cmp_clk) v(xdut.hold) i(vdd) v(vdd)
tran 1n 20u
write regulate.raw v(vneg) v(clk) v(en) v(ready) v(xdut.cmp_clk) v(xdut.hold) i(vdd) v(vdd)
.endc
.end
