Nbias power-on bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start=0 supply_ramp=10u
.csparam supply_ramp={supply_ramp}

* Ramp the supply with RST_N and EN low
vrst reset_source 0 0
ven enable_source 0 0

.control
set num_threads=1
save v(vneg) v(vdd) i(vdd) v(xdut.clamp_on) v(xdut.xclamp.gate)
echo "power-on: supply ramp over $&supply_ramp s with RST_N and EN low"
let stop = supply_ramp * 1.2
let step = supply_ramp / 10000
tran $&step $&stop
write poweron.raw v(vneg) v(vdd) i(vdd) v(xdut.clamp_on) v(xdut.xclamp.gate)
.endc
.end
