Nbias stress bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=1u supply_start={vdd} supply_ramp=1n

* Wake, regulate and release
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 pwl(0 0 500n 0 501n {vdd} 10u {vdd} 10.001u 0)

.control
set num_threads=1
tran 1n 12.5u
write stress.raw all
.endc
.end
