v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=clamp_on}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=VNEG}
T {Power-down clamp with its level shifter} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -400 0 0 {name=Minvp L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l5 sel=true lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l6 sel=true lab=clamp_on}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l7 sel=true lab=clamp_on_b}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l8 sel=true lab=VDD}
T {thick oxide like the rest of the cell; drives one PMOS gate} -240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -250 0 0 {name=Minvn L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l9 sel=true lab=clamp_on_b}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l10 sel=true lab=clamp_on}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l11 sel=true lab=VSS}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l12 sel=true lab=VSS}
T {minimum} -240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=Mshift_p_off L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l13 sel=true lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l14 sel=true lab=clamp_on}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l15 sel=true lab=gate_b}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l16 sel=true lab=VDD}
T {wide: with VSG = VDD it must overpower the cross-coupled NMOS, whose VGS reaches VDD + 1.06 V} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=Mshift_p_on L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l17 sel=true lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 sel=true lab=clamp_on_b}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l19 sel=true lab=gate}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l20 sel=true lab=VDD}
T {same as its partner; pulls the clamp gate to VDD} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -250 0 0 {name=Mshift_n_off L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l21 sel=true lab=gate_b}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l22 sel=true lab=gate}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l23 sel=true lab=VNEG}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l24 sel=true lab=VNEG}
T {long and narrow so the PMOS wins at ss -40 C; body at VNEG in the clamp's deep n-well} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -250 0 0 {name=Mshift_n_on L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l25 sel=true lab=gate}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l26 sel=true lab=gate_b}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l27 sel=true lab=VNEG}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l28 sel=true lab=VNEG}
T {same as its partner; holds the clamp gate at VNEG when off} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -250 0 0 {name=Mclamp L=0.5 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l29 sel=true lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l30 sel=true lab=gate}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l31 sel=true lab=VNEG}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l32 sel=true lab=VNEG}
T {on-resistance below 3.9 kohm at ss -40 C with VGS = VDD; body at VNEG in its own deep n-well} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=Cpowerup_gate model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l33 sel=true lab=VDD}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l34 sel=true lab=gate}
T {couples the clamp gate to VDD, so the latch comes up with the clamp on while the supply ramps and no gate drives it} 1340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=Cpowerup_gate_b model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l35 sel=true lab=gate_b}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l36 sel=true lab=VNEG}
T {holds gate_b at VNEG while the supply ramps, against its PMOS drain junction to VDD} 1340 -260 0 0 0.2 0.2 {}
