Nbias power-down bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n

* Reset and hold EN low
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 0

* Save every node voltage and device current for the breakdown by block
.options savecurrents

.control
set num_threads=1
save all alli
tran 1n 4u
write powerdown.raw
.endc
.end
