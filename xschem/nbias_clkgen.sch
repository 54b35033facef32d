v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=bias_en}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=pump_en}
C {devices/ipin.sym} -800 -450 0 0 {name=p6 lab=go}
C {devices/opin.sym} -800 -420 0 0 {name=p7 lab=cmp_clk}
C {devices/opin.sym} -800 -390 0 0 {name=p8 lab=ph1}
C {devices/opin.sym} -800 -360 0 0 {name=p9 lab=ph2}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=X1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l10 lab=enable}
C {devices/lab_pin.sym} -60 20 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 lab=clock_n}
T {first gate: CLK on the bottom NMOS, so nothing on VDD toggles while enable is low} -60 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=X2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 1 {name=l13 lab=clock_n}
C {devices/lab_pin.sym} 340 0 0 1 {name=l14 lab=clock}
C {sky130_stdcells/dlxbn_1.sym} 0 300 0 0 {name=X3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 290 0 0 {name=l15 lab=bias_en}
C {devices/lab_pin.sym} -90 310 0 0 {name=l16 lab=clock}
C {devices/lab_pin.sym} 90 290 0 1 {name=l17 lab=enable}
C {devices/lab_pin.sym} 90 310 0 1 {name=l18 lab=enable_n}
T {bias_en latch, transparent while the gated clock is low} -60 230 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 600 0 0 {name=X4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 580 0 0 {name=l19 lab=pump_en}
C {devices/lab_pin.sym} -60 620 0 0 {name=l20 lab=go}
C {devices/lab_pin.sym} 60 600 0 1 {name=l21 lab=pump_go}
C {sky130_stdcells/dlxbn_1.sym} 300 600 0 0 {name=X5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 590 0 1 {name=l22 lab=pump_go}
C {devices/lab_pin.sym} 210 610 0 1 {name=l23 lab=clock}
C {devices/lab_pin.sym} 390 590 0 1 {name=l24 lab=pump_on}
C {devices/lab_pin.sym} 390 610 0 1 {name=l25 lab=pump_off}
T {pump cycle latch: a whole cycle runs or is skipped} 240 530 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 600 0 0 0 {name=X6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -20 0 1 {name=l26 lab=clock_n}
C {devices/lab_pin.sym} 540 20 0 1 {name=l27 lab=pump_off}
C {devices/lab_pin.sym} 660 0 0 1 {name=l28 lab=pump_clock}
C {sky130_stdcells/nor2_1.sym} 600 300 0 0 {name=X7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 280 0 1 {name=l29 lab=clock}
C {devices/lab_pin.sym} 540 320 0 1 {name=l30 lab=enable_n}
C {devices/lab_pin.sym} 660 300 0 1 {name=l31 lab=cmp_clk}
T {comparator clock: high while CLK is low and enabled} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MD1P L=5 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l33 lab=pump_clock}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l34 lab=delay1}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l35 lab=VDD}
T {long-channel stages set the 10 ns lag with little switched charge; wide PMOS evens both edges} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD1N L=5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l36 lab=delay1}
C {devices/lab_pin.sym} 880 0 0 1 {name=l37 lab=pump_clock}
C {devices/lab_pin.sym} 920 30 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MD2P L=5 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l41 lab=delay1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l42 lab=delay2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD2N L=5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l44 lab=delay2}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l45 lab=delay1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MD3P L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l49 lab=delay2}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l50 lab=delay3}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l51 lab=VDD}
T {medium stage sharpens the slow ramp with little crowbar current} 1560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MD3N L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l52 lab=delay3}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l53 lab=delay2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l55 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=X8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 0 0 1 {name=l56 lab=delay3}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l57 lab=lead}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 300 0 0 {name=X9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 300 0 1 {name=l58 lab=lead}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l59 lab=dead1}
T {dead time: both bottom plates high} 1740 230 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 600 0 0 {name=X10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 600 0 1 {name=l60 lab=dead1}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l61 lab=lag}
C {sky130_stdcells/or2_1.sym} 2200 0 0 0 {name=X20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2140 -20 0 1 {name=l62 lab=lead}
C {devices/lab_pin.sym} 2140 20 0 1 {name=l63 lab=lag}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l64 lab=ph1}
T {ph1 rises with lead and falls with lag} 2140 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2200 300 0 0 {name=X21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2140 280 0 1 {name=l65 lab=lead}
C {devices/lab_pin.sym} 2140 320 0 1 {name=l66 lab=lag}
C {devices/lab_pin.sym} 2260 300 0 1 {name=l67 lab=ph2}
T {ph2 falls with lag and rises with lead} 2140 230 0 0 0.2 0.2 {}
