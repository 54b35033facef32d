Nbias comparator input offset

.param voffset=0

* Supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}

* Clock: 10 MHz, evaluations at 50, 150 and 250 ns
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk clkr 1k
Xdrv clkr 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2

* Source inputs through the divider output impedance
Vinp srcp 0 {voffset}
Rinp srcp inp 2.5meg
Cinp inp 0 6p
Rinn 0 inn 2.5meg
Cinn inn 0 6p

* Comparator, go loaded by a kit gate input
Xdut vdd 0 cmp_clk inp inn go nbias_comparator
Xload go 0 0 vbench vbench load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vbench go

* Bisect the input at which go turns high after three evaluations
let low = -24m
let high = 24m
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam voffset = $&middle
  reset
  tran 50p 350n
  meas tran go_last find v(go) at=349n
  let half = v(vbench)[1] / 2
  if go_last gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: inp - inn = $&middle V, go = $&go_last V"
  let step = step + 1
end

* Flag a trip point at either end of the search range
let offset_mv = (low + high) / 2 * 1000
let offset_abs_mv = abs(offset_mv)
let at_limit = offset_abs_mv gt 23.9
print offset_mv offset_abs_mv at_limit
.endc
.end
