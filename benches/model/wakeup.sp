Model bench wake-up on transistors
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n

* Reset, then enable from power-down, as in the wakeup bench
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 pwl(0 0 1u 0 1.001u {vdd})

* Stop 1 us after READY rises
* With 100 pF the output settles into the wake-up band 0.3 to 0.5 us before READY rises at
* every corner (wakeup bench), so the wake is over by then. A READY that never rises runs the
* whole 16 us, 3 us longer than the wakeup bench, so that a pump which misses the wake-up row
* still settles.
.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
stop when v(ready) > 0.9
tran 1n 16u
let ready_at = time[length(time) - 1]
if ready_at < 15.9u
  delete all
  let stop_at = ready_at + 1u
  echo "model wake-up: READY at $&ready_at s, stopping at $&stop_at s"
  stop when time > $&stop_at
  resume
end
write wakeup.raw v(vneg) v(clk) v(en) v(ready) i(vdd) v(vdd)
.endc
.end
