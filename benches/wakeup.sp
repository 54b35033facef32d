Nbias wake-up bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n
.param release_at=1 rewake_at=1 stop_time=13u
.csparam stop_time={stop_time}

* Reset, then enable from power-down
* Set release_at and rewake_at to drop EN and raise it again in the middle of a release; the
* wake-up is then timed from the last EN rising edge.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 pwl(0 0 1u 0 1.001u {vdd} {release_at} {vdd} {release_at+1n} 0 {rewake_at} 0 {rewake_at+1n} {vdd})

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd) v(xdut.clamp_on) v(xdut.bias_en) v(xdut.pump_en)
tran 1n $&stop_time
write wakeup.raw v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd) v(xdut.clamp_on) v(xdut.bias_en) v(xdut.pump_en)
.endc
.end
