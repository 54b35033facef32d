Nbias comparator input offset of a first decision

.param voffset=0

* Supplies
vdd vdd 0 {vdd}

* Drive the clock through its source impedance and the clock generator's last gate
* Evaluations start at the CLK falling edges, 71 ns + k * 100 ns.
vclk clock_pulse 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
xclock_driver clock_pulse 0 0 vdd vdd clock_source sky130_fd_sc_hd__buf_4
rclk clock_source clock_inverted 300
xclock_gate clock_inverted strobe_gate 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__nor2_1

* Gate the comparator clock as power-down and the hold mode do
* Move the gate only while CLK is high: power-down from the operating point until 240 ns,
* back-to-back decisions at 271, 371 and 471 ns, three idle cycles, and one strobe at 871 ns.
vgate gate_pulse 0 pwl(0 {vdd} 240n {vdd} 241n 0 540n 0 541n {vdd} 840n {vdd} 841n 0 940n 0 941n {vdd})
xgate_driver gate_pulse 0 0 vdd vdd gate_source sky130_fd_sc_hd__buf_2
rgate gate_source strobe_gate 300

* Source inputs through the divider output impedance
vinp inp_source 0 {voffset}
rinp inp_source inp 2.5meg
cinp inp 0 6p
rinn 0 inn 2.5meg
cinn inn 0 6p

* Place the comparator, go loaded by the clock generator's gating input
xdut vdd 0 cmp_clk inp inn go nbias_comparator
xgo_load vdd go 0 0 vdd vdd go_used sky130_fd_sc_hd__and2_1
cgo go 0 15f
ccmp_clk cmp_clk 0 10f

.control
set num_threads=1
save v(vdd) v(go)

* Bisect the input at which the strobe after three idle cycles turns go high
* The decisions before it see the same input, so go stands where a steady decision puts it.
echo "first decision after three idle cycles"
let low = -24m
let high = 24m
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam voffset = $&middle
  reset
  tran 0.1n 990n
  meas tran go_strobe find v(go) at=980n
  let half = v(vdd)[1] / 2
  if go_strobe gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: inp - inn = $&middle V, go = $&go_strobe V"
  let step = step + 1
end
* Print each figure before the next search, whose runs leave this plot
* Flag a trip point at either end of the search range.
let first_offset_mv = (low + high) / 2 * 1000
let first_at_limit = abs(first_offset_mv) gt 23.9
print first_offset_mv first_at_limit

* Bisect the input at which the third back-to-back decision turns go high
echo "third back-to-back decision"
let low = -24m
let high = 24m
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam voffset = $&middle
  reset
  tran 0.1n 540n
  meas tran go_steady find v(go) at=539n
  let half = v(vdd)[1] / 2
  if go_steady gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: inp - inn = $&middle V, go = $&go_steady V"
  let step = step + 1
end
let steady_offset_mv = (low + high) / 2 * 1000
let steady_at_limit = abs(steady_offset_mv) gt 23.9
print steady_offset_mv steady_at_limit

* Bisect the input at which the first decision after power-down turns go high
echo "first decision after power-down"
let low = -24m
let high = 24m
let step = 0
while step lt 11
  let middle = (low + high) / 2
  alterparam voffset = $&middle
  reset
  tran 0.1n 370n
  meas tran go_first find v(go) at=369n
  let half = v(vdd)[1] / 2
  if go_first gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: inp - inn = $&middle V, go = $&go_first V"
  let step = step + 1
end
let powerdown_offset_mv = (low + high) / 2 * 1000
let powerdown_at_limit = abs(powerdown_offset_mv) gt 23.9
print powerdown_offset_mv powerdown_at_limit
.endc
.end
