Nbias no-load bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n

* Start from the regulated level
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 {vdd}
.ic v(vneg)=-1.0

.control
set num_threads=1
save v(vneg) v(clk) v(en) i(vdd) v(vdd)
tran 1n 26u
write noload.raw v(vneg) v(clk) v(en) i(vdd) v(vdd)
.endc
.end
