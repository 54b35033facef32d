Nbias load-step bench
.include spice/nbias.spice
.include benches/environment.spice
.param iload=0 supply_start={vdd} supply_ramp=1n

* Wake with no load, then step the sink in hold
* The strobes come every fourth CLK cycle, at a phase that the wake sets at each corner. The
* sink therefore steps from 0 to 1 uA four times, 31 cycles apart, so that each step lands one
* cycle earlier in the strobe sequence than the last and one of the four lands just after a
* strobe's decision. Each step lasts 1.5 us.
vrst reset_source 0 pwl(0 0 450n 0 451n {vdd})
ven enable_source 0 {vdd}
istep 0 vneg pwl(0 0
+ 10.075u 0 10.076u 1u 11.575u 1u 11.576u 0
+ 13.175u 0 13.176u 1u 14.675u 1u 14.676u 0
+ 16.275u 0 16.276u 1u 17.775u 1u 17.776u 0
+ 19.375u 0 19.376u 1u 20.875u 1u 20.876u 0)

.control
set num_threads=1
save v(vneg) v(clk) v(en) v(ready) v(xdut.hold) v(xdut.cmp_clk) @istep[current] i(vdd) v(vdd)
tran 1n 21.5u
write loadstep.raw v(vneg) v(clk) v(en) v(ready) v(xdut.hold) v(xdut.cmp_clk) @istep[current] i(vdd) v(vdd)
.endc
.end
