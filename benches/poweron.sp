Nbias power-on bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start=0 supply_ramp=10u

* Ramp the supply with RST_N and EN low
vrst reset_source 0 0
ven enable_source 0 0

.control
set num_threads=1
save v(vneg) v(vdd) i(vdd)
tran 1n 12u
write poweron.raw v(vneg) v(vdd) i(vdd)
.endc
.end
