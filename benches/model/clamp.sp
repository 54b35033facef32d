Model clamp characterisation

* Supplies: the buffer has its own, so the clamp's supply current stands alone
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}

* Clamp off until 3 us, then on
Vclamp clamp_in 0 pwl(0 0 3u 0 3.001u {vdd})
Xbuffer clamp_in 0 0 vdd_buffer vdd_buffer clamp_on sky130_fd_sc_hd__buf_2

* Wells held at -1.0 V while the clamp is off, then at -0.5 V, -0.25 V and ground while it is on
Vneg vneg 0 pwl(0 -1.0 3.5u -1.0 3.6u -0.5 4.5u -0.5 4.6u -0.25 5.5u -0.25 5.6u 0)

Xclamp vdd 0 clamp_on vneg nbias_clamp

.control
set num_threads=1
save i(Vdd) i(Vneg) v(vneg)
echo "clamp: off at -1.0 V, then on at -0.5 V, -0.25 V and ground"
tran 5n 6.5u

* Read the supply current off and on
meas tran idd_off_a avg i(Vdd) from=2u to=3u
meas tran idd_on_a avg i(Vdd) from=6u to=6.5u
let clamp_released_na = -idd_off_a * 1e9
let clamp_powerdown_na = -idd_on_a * 1e9
print clamp_released_na clamp_powerdown_na

* Read the on-resistance halfway through a release and near its end
meas tran ion_half_a avg i(Vneg) from=4.2u to=4.5u
meas tran ion_quarter_a avg i(Vneg) from=5.2u to=5.5u
let clamp_half_kohm = 0.5 / ion_half_a / 1000
let clamp_quarter_kohm = 0.25 / ion_quarter_a / 1000
let clamp_resistance_kohm = clamp_half_kohm
print clamp_half_kohm clamp_quarter_kohm clamp_resistance_kohm
.endc
.end
