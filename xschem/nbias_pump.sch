v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=ph1}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=ph2}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VNEG}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 -200 0 0 {name=MDP1a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l7 lab=ph1}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l8 lab=phb1}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l9 lab=VDD}
T {input inverter, minimum size, high threshold: at ff, 105 C a standard PMOS of 0.84 um leaks 76 nA in power-down, this one 0.3 nA} -340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=MDN1a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l10 lab=phb1}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l11 lab=ph1}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l12 lab=starve1}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 80 0 0 {name=MDS1 L=2 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 50 0 0 {name=l14 lab=starve1}
C {devices/lab_pin.sym} -420 80 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -380 110 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -380 80 0 0 {name=l17 lab=VSS}
T {current limit, gate static, thick oxide: the pull-up turns on over about 1 ns, so the fast rising plate does not kick the held plate above VDD through the cross-coupled switches; its drain dips below ground when ph falls, which a thin gate at VDD would not stand; L = 2 um matches the former thin L = 4 um at fast} -340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -60 0 0 {name=MDC1 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -620 -60 0 0 {name=l19 lab=phb1}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l21 lab=VDD}
T {gate capacitor, inverted while phb is low: holds phb at ground against the input edge, since its pull-down is current-limited} -540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -200 0 0 {name=MDP1 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l23 lab=phb1}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l24 lab=b1}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l25 lab=VDD}
T {strong pull-up: rising plate leads, 1.5 pF in about 2 ns; high threshold, since a standard PMOS of 4 um leaks 0.51 uA at ff, 105 C with its plate parked low} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=MDN1 L=0.6 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l27 lab=phb1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l29 lab=VSS}
T {weak pull-down: slew-limits the falling plate so its output switch keeps up} -140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 1 {name=l30 lab=t1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l31 lab=b1}
T {flying capacitor, about 1.5 pF (27 x 27 um)} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN1 L=0.15 W=3 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l32 lab=t1}
C {devices/lab_pin.sym} 180 100 0 1 {name=l33 lab=t2}
C {devices/lab_pin.sym} 220 130 0 1 {name=l34 lab=VNEG}
C {devices/lab_pin.sym} 220 100 0 1 {name=l35 lab=VNEG}
T {output switch, p-well at VNEG, low threshold: near VNEG = 0 its gate sits at ground, so its drain must fall a threshold below the p-well before it conducts; the low threshold keeps that forward bias under 0.4 V at fast (W = 3 um, more lets the switch conduct backwards in the dead time)} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l37 lab=t2}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l38 lab=t1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l39 lab=w1}
T {ground switch, 10 kohm at ss, -40 C, VSG 1 V: it shares its gate drive with the output switch of the other plate, so a strong one grounds that switch's gate and forward-biases its drain early in wake-up; 3 time constants of precharge at slow} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l41 lab=t1}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l42 lab=w1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l43 lab=w1}
T {bulk selector: well to ground while the plate is below ground} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l44 lab=t1}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l46 lab=w1}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l47 lab=w1}
T {bulk selector: well follows the plate above ground} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -200 0 0 {name=MDP2a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l49 lab=ph2}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l50 lab=phb2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l51 lab=VDD}
T {input inverter, minimum size, high threshold: at ff, 105 C a standard PMOS of 0.84 um leaks 76 nA in power-down, this one 0.3 nA} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MDN2a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l52 lab=phb2}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l53 lab=ph2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l54 lab=starve2}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 80 0 0 {name=MDS2 L=2 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l56 lab=starve2}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l59 lab=VSS}
T {current limit, gate static, thick oxide: the pull-up turns on over about 1 ns, so the fast rising plate does not kick the held plate above VDD through the cross-coupled switches; its drain dips below ground when ph falls, which a thin gate at VDD would not stand; L = 2 um matches the former thin L = 4 um at fast} 1660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MDC2 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1380 -60 0 1 {name=l61 lab=phb2}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l63 lab=VDD}
T {gate capacitor, inverted while phb is low: holds phb at ground against the input edge, since its pull-down is current-limited} 1460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -200 0 0 {name=MDP2 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l65 lab=phb2}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l66 lab=b2}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l67 lab=VDD}
T {strong pull-up: rising plate leads, 1.5 pF in about 2 ns; high threshold, since a standard PMOS of 4 um leaks 0.51 uA at ff, 105 C with its plate parked low} 1860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=MDN2 L=0.6 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l68 lab=b2}
C {devices/lab_pin.sym} 1780 -60 0 1 {name=l69 lab=phb2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l71 lab=VSS}
T {weak pull-down: slew-limits the falling plate so its output switch keeps up} 1860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l72 lab=t2}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l73 lab=b2}
T {flying capacitor, about 1.5 pF (27 x 27 um)} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MN2 L=0.15 W=3 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l74 lab=t2}
C {devices/lab_pin.sym} 2180 100 0 1 {name=l75 lab=t1}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l76 lab=VNEG}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l77 lab=VNEG}
T {output switch, p-well at VNEG, low threshold: near VNEG = 0 its gate sits at ground, so its drain must fall a threshold below the p-well before it conducts; the low threshold keeps that forward bias under 0.4 V at fast (W = 3 um, more lets the switch conduct backwards in the dead time)} 2260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP2 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l79 lab=t1}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l80 lab=t2}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l81 lab=w2}
T {ground switch, 10 kohm at ss, -40 C, VSG 1 V: it shares its gate drive with the output switch of the other plate, so a strong one grounds that switch's gate and forward-biases its drain early in wake-up; 3 time constants of precharge at slow} 2260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2480 -200 0 1 {name=l83 lab=t2}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l84 lab=w2}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l85 lab=w2}
T {bulk selector: well to ground while the plate is below ground} 2560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -60 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l86 lab=t2}
C {devices/lab_pin.sym} 2480 -60 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l88 lab=w2}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l89 lab=w2}
T {bulk selector: well follows the plate above ground} 2560 -80 0 0 0.2 0.2 {}
