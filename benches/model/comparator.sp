Model comparator characterisation
.param voffset=0 alternate=0

* Supplies: the comparator has its own, so its current stands alone
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}

* Clock at 10 MHz, evaluations at 50 ns + k * 100 ns, stopped at 850 ns
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrun run 0 pwl(0 {vdd} 850n {vdd} 851n 0)
Xgate clk run 0 0 vbench vbench clk_gated sky130_fd_sc_hd__and2_1
Rclk clk_gated clkr 1k
Xdrv clkr 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2

* Source the inputs through the divider's output impedance
Vinp srcp 0 {voffset}
Rinp srcp inp 2.5meg
Cinp inp 0 6p
Rinn 0 inn 2.5meg
Cinn inn 0 6p

* Step inp by 2 * alternate every evaluation through a small capacitor while cmp_clk is low
* The 15 us time constant of the source keeps a step through its resistor from settling.
Vkick kick 0 pulse(0 1 20n 1n 1n 99n 200n)
Rkick kick kickr 1k
Ckick kickr inp {2 * alternate * 6p / (1 - 2 * alternate)}

* Comparator, go loaded by a kit gate input
Xdut vdd 0 cmp_clk inp inn go nbias_comparator
Xload go 0 0 vbench vbench load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save cmp_clk go inp inn i(Vdd)

* Bisect the input at which go is high after three evaluations
let low = -12m
let high = 12m
let trial = 0
while trial lt 9
  let middle = (low + high) / 2
  alterparam voffset = $&middle
  reset
  tran 50p 350n
  meas tran go_last find v(go) at=349n
  let half = vecmax(v(cmp_clk)) / 2
  if go_last gt half
    let high = middle
  else
    let low = middle
  end
  echo "comparator: trial $&trial, inp - inn = $&middle V, go = $&go_last V"
  let trial = trial + 1
  destroy all
end
let comparator_offset_mv = (low + high) / 2 * 1000
let offset_at_limit = abs(comparator_offset_mv) gt 11.9
print comparator_offset_mv offset_at_limit

* Alternate 1 mV of overdrive about the offset, then stop the clock
let start_v = (low + high) / 2 - 1m
alterparam voffset = $&start_v
alterparam alternate = 1m
reset
echo "comparator: 1 mV overdrive about the offset, then clock stopped"
tran 20p 1.35u
let half = vecmax(v(cmp_clk)) / 2
let high_level = 0.9 * vecmax(v(cmp_clk))
let low_level = 0.1 * vecmax(v(cmp_clk))
* Skip the first two evaluations, since the first decision from the operating point needs more
meas tran t_eval3 when v(cmp_clk)=$&half rise=3
meas tran t_eval4 when v(cmp_clk)=$&half rise=4
meas tran t_eval5 when v(cmp_clk)=$&half rise=5
meas tran t_eval6 when v(cmp_clk)=$&half rise=6
meas tran t_rise3 when v(go)=$&high_level rise=1 from=240n
meas tran t_fall4 when v(go)=$&low_level fall=1 from=340n
meas tran t_rise5 when v(go)=$&high_level rise=1 from=440n
meas tran t_fall6 when v(go)=$&low_level fall=1 from=540n
let comparator_rise_ns = max(t_rise3 - t_eval3, t_rise5 - t_eval5) * 1e9
let comparator_fall_ns = max(t_fall4 - t_eval4, t_fall6 - t_eval6) * 1e9
let comparator_delay_ns = max(comparator_rise_ns, comparator_fall_ns)
let decision_missed = comparator_delay_ns gt 50
print decision_missed
print comparator_rise_ns comparator_fall_ns comparator_delay_ns

* Average the supply current while deciding and once stopped
* Take the charge a decision above the stopped current, over seven whole periods.
meas tran i_running avg i(Vdd) from=150n to=850n
meas tran i_stopped avg i(Vdd) from=1.05u to=1.35u
let comparator_ua = -i_running * 1e6
let comparator_powerdown_na = -i_stopped * 1e9
let comparator_decision_pc = -(i_running - i_stopped) * 100n * 1e12
print comparator_ua comparator_powerdown_na comparator_decision_pc
.endc
.end
