RC settle with a 1 us time constant
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 5n 10u
write rc_settle.raw v(out) v(in)
.endc
.end
