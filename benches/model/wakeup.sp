Model bench wake-up on transistors
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n

* Reset, then enable from power-down, as in the wakeup bench
* Run 3 us longer than that bench, so that a pump which misses the wake-up row still settles.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 pwl(0 0 1u 0 1.001u {vdd})

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
tran 1n 16u
write wakeup.raw v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
.endc
.end
