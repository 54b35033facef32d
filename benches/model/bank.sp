Model bank of flip-flops on the biased wells
* The kit has no retention flip-flop, so sky130_fd_sc_hd__dfxtp_1 stands in, simulated
* from the kit's layout extracted with its junction areas. The bank is the 8,000 flops whose
* p-wells load the generator with about 100 pF at tt (12.4 fF a flop), the load that every
* bench puts on VNEG. One flop holds 0 and one holds 1, and the bank is half of each.
.param well=0 well_end=0
.csparam bank_flops=8000

* Hold the clock low, as a retention bank does in sleep, with D equal to the stored bit
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 0
Vzero d_zero 0 0
Vone d_one 0 {vdd}
Vnb vnb 0 pwl(0 {well} 100n {well} 200n {well_end})
Vdnw dnw 0 {vdd}
Xzero clk d_zero vgnd vnb vpb vpwr q_zero sky130_fd_sc_hd__dfxtp_1
Xone clk d_one vgnd vnb vpb vpwr q_one sky130_fd_sc_hd__dfxtp_1

* Add each flop's p-well bottom over the deep n-well
* The p-well of a flop spans the cell's 7.36 um width below its n-well, 1.305 um high, so
* 9.6 um2. The sidewalls lie only at the edge of the bank. The kit's pw2dn card sets a
* series resistance that makes ngspice give a garbage junction current, so this card repeats
* the kit's capacitance and saturation terms without it.
Dzero vnb dnw bank_pw2dn area=9.6 pj=0
Done vnb dnw bank_pw2dn area=9.6 pj=0
.model bank_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000

* Steer each latch to its stored bit
* A bare operating point can land on the slave latch's metastable point, where the flop
* draws microamps through both halves of an inverter.
.nodeset v(q_zero)=0 v(xzero.a_1059_315)={vdd} v(xzero.a_891_413)=0
+ v(xzero.a_466_413)={vdd} v(xzero.a_634_159)=0
.nodeset v(q_one)={vdd} v(xone.a_1059_315)=0 v(xone.a_891_413)={vdd}
+ v(xone.a_466_413)=0 v(xone.a_634_159)={vdd}

* Lower gmin, which ngspice puts across every junction
* At the default 1e-12 S it gave 32.8 pA a flop at tt instead of 8.5 pA, and a leakage that rose
* with reverse bias. Below 1e-16 S the figures no longer move.
.option gmin=1e-16

.control
set num_threads=1
foreach level 0 100
  let well_v = -$level / 100
  alterparam well = $&well_v
  alterparam well_end = $&well_v
  reset
  echo "bank: operating point with the p-wells at $&well_v V"
  op
  let supply_pa = -(i(Vpwr) + i(Vpb)) / 2 * 1e12
  let well_pa = i(Vnb) / 2 * 1e12
  let q_zero_v = v(q_zero)
  let q_one_v = v(q_one)
  echo "flop_supply_{$level}_pa = $&supply_pa"
  echo "flop_well_{$level}_pa = $&well_pa"
  echo "flop_q_zero_{$level}_v = $&q_zero_v"
  echo "flop_q_one_{$level}_v = $&q_one_v"
  destroy all
end

* Ramp the wells from 0 to -1.0 V and read the charge that they take
echo "bank: wells ramped from 0 to -1.0 V in 100 ns"
alterparam well = 0
alterparam well_end = -1.0
reset
tran 0.5n 250n
meas tran q_well integ i(Vnb) from=50n to=250n
let flop_well_ff = q_well / 2 * 1e15
let bank_capacitance_pf = flop_well_ff * bank_flops * 1e-3
print bank_flops flop_well_ff bank_capacitance_pf
.endc
.end
