Nbias power-down bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n

* Regulate, then release into power-down
* Reaching power-down through a release leaves the comparator's latch, the pump phases and
* the clock generator in the states that a release leaves, not in their reset states. The
* window of the last 2 us starts after the drain and the sequencer's park, so only the
* last 3 us are saved.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)

* Save every node voltage and device current for the breakdown by block
.options savecurrents

.control
set num_threads=1
save all alli
tran 1n 16u 13u
write powerdown.raw
.endc
.end
