Nbias wake-up bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n

* Reset, then enable from power-down
vrst reset_source 0 pwl(0 0 150n 0 151n {vdd})
ven enable_source 0 pwl(0 0 1u 0 1.001u {vdd})

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
tran 1n 13u
write wakeup.raw v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
.endc
.end
