Nbias comparator resolve time and supply current

* Supplies: one per comparator, so each draws its own current
Vbench vbench 0 {vdd}
Vddalt vddalt 0 {vdd}
Vddzero vddzero 0 {vdd}
Vddoff vddoff 0 {vdd}

* Clock: 10 MHz, evaluations at 50 ns + k * 100 ns
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* Drive cmp_clk through 1 kohm and a kit buffer
.subckt clockdriver in out vdd
R1 in a 1k
X1 a 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends
Xdrvalt clk clkalt vbench clockdriver
Xdrvzero clk clkzero vbench clockdriver
Xdrvoff 0 clkoff vbench clockdriver

* Source inputs through the divider output impedance
.subckt source in out
R1 in out 2.5meg
C1 out 0 6p
.ends
Xsrcaltp srcalt inpalt source
Xsrcaltn 0 innalt source
Xsrczerop 0 inpzero source
Xsrczeron 0 innzero source
Xsrcoffp 0 inpoff source
Xsrcoffn 0 innoff source

* Alternate inp between +1 mV and -1 mV from one evaluation to the next
* Step inp by 2 mV through a small capacitor while cmp_clk is low, because the
* 15 us source time constant keeps a step through the resistor from settling.
Valt srcalt 0 -1m
Vstep step 0 pulse(0 1 20n 1n 1n 99n 200n)
Rstep step stepr 1k
Cstep stepr inpalt {2m * 6p / (1 - 2m)}

* Comparators
Xalt vddalt 0 clkalt inpalt innalt goalt nbias_comparator
Xzero vddzero 0 clkzero inpzero innzero gozero nbias_comparator
Xoff vddoff 0 clkoff inpoff innoff gooff nbias_comparator

* Load go with a kit gate input
Xloadalt goalt 0 0 vbench vbench loadalt sky130_fd_sc_hd__inv_1
Xloadzero gozero 0 0 vbench vbench loadzero sky130_fd_sc_hd__inv_1
Xloadoff gooff 0 0 vbench vbench loadoff sky130_fd_sc_hd__inv_1

* Start the latch in the state opposite to the first decision
.ic v(goalt)=0 v(xalt.state)=0

.control
set num_threads=1
save vbench clk goalt gozero inpalt innalt xalt.xa i(Vddalt) i(Vddzero) i(Vddoff)
tran 20p 850n

* Set the thresholds from the supply
let supply = v(vbench)[1]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* Time each decision from its clock edge; +1 mV at odd evaluations
meas tran t_clk when v(clk)=half rise=1
meas tran t_rise1 when v(goalt)=high rise=1
meas tran t_fall1 when v(goalt)=low fall=1
meas tran t_rise2 when v(goalt)=high rise=2
meas tran t_fall2 when v(goalt)=low fall=2
meas tran t_rise3 when v(goalt)=high rise=3
meas tran t_fall3 when v(goalt)=low fall=3
meas tran t_rise4 when v(goalt)=high rise=4
meas tran t_fall4 when v(goalt)=low fall=4
let rise_ns = vector(4)
let fall_ns = vector(4)
let rise_ns[0] = (t_rise1 - t_clk) * 1e9
let rise_ns[1] = (t_rise2 - t_clk - 200n) * 1e9
let rise_ns[2] = (t_rise3 - t_clk - 400n) * 1e9
let rise_ns[3] = (t_rise4 - t_clk - 600n) * 1e9
let fall_ns[0] = (t_fall1 - t_clk - 100n) * 1e9
let fall_ns[1] = (t_fall2 - t_clk - 300n) * 1e9
let fall_ns[2] = (t_fall3 - t_clk - 500n) * 1e9
let fall_ns[3] = (t_fall4 - t_clk - 700n) * 1e9
let t_resolve_pos_ns = vecmax(rise_ns)
let t_resolve_neg_ns = vecmax(fall_ns)
let t_resolve_ns = max(t_resolve_pos_ns, t_resolve_neg_ns)

* Check go just before each next evaluation
meas tran go1 find v(goalt) at=149n
meas tran go2 find v(goalt) at=249n
meas tran go3 find v(goalt) at=349n
meas tran go4 find v(goalt) at=449n
meas tran go5 find v(goalt) at=549n
meas tran go6 find v(goalt) at=649n
meas tran go7 find v(goalt) at=749n
meas tran go8 find v(goalt) at=849n
let decision_errors = (go1 lt high) + (go2 gt low) + (go3 lt high) + (go4 gt low) + (go5 lt high) + (go6 gt low) + (go7 lt high) + (go8 gt low)

* Measure the input at each evaluation and the drain dip
meas tran vinp1 find v(inpalt) at=50n
meas tran vinn1 find v(innalt) at=50n
meas tran vinp2 find v(inpalt) at=150n
meas tran vinn2 find v(innalt) at=150n
meas tran x_min min v(xalt.xa) from=40n to=850n
let vin_pos_mv = (vinp1 - vinn1) * 1000
let vin_neg_mv = (vinp2 - vinn2) * 1000
let x_min_mv = x_min * 1000

* Average the supply currents over cycles two to eight
meas tran i_alt avg i(Vddalt) from=150n to=850n
meas tran i_zero avg i(Vddzero) from=150n to=850n
meas tran i_off avg i(Vddoff) from=150n to=850n
let idd_ua = -i_zero * 1e6
let idd_toggle_ua = -i_alt * 1e6
let idd_powerdown_na = -i_off * 1e9

print t_resolve_pos_ns t_resolve_neg_ns t_resolve_ns decision_errors
print vin_pos_mv vin_neg_mv x_min_mv
print idd_ua idd_toggle_ua idd_powerdown_na
.endc
.end
