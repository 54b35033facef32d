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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -200 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l33 lab=pump_clock}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l34 lab=drive}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l35 lab=VDD}
T {short-channel driver: little gate-drain charge, so the fast input edge stays off the RC node; high-Vt PMOS for low leakage when hot} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l36 lab=drive}
C {devices/lab_pin.sym} 880 0 0 1 {name=l37 lab=pump_clock}
C {devices/lab_pin.sym} 920 30 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -100 0 0 {name=RD1 L=30 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l40 lab=drive}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l41 lab=delay1}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l42 lab=VSS}
T {delay resistor, about 90 kohm: two stages of about 1.4 RC give the 10 ns lag; res high comes with cap low at slow, so RC holds over corners} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=CD1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l43 lab=delay1}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l44 lab=VSS}
T {delay capacitor, about 50 fF, linear: one RC stage falls while the other rises, so both CLK edges lag equally} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MD2P L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l46 lab=delay1}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l47 lab=relay}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l48 lab=VDD}
T {long-channel receiver: low crowbar on the slow ramp; its threshold cancels over the two stages} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=relay}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l50 lab=delay1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -200 0 0 {name=MD4P L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l54 lab=relay}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l55 lab=relay_n}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l56 lab=VDD}
T {short-channel buffer: the receiver alone is too weak to drive the next resistor} 1560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MD4N L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l57 lab=relay_n}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l58 lab=relay}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -200 0 0 {name=MD5P L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l62 lab=relay_n}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l63 lab=drive2}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l64 lab=VDD}
T {second driver, same as the first; three inversions, so the second RC node moves against the first} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MD5N L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l65 lab=drive2}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l66 lab=relay_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 -100 0 0 {name=RD2 L=30 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l69 lab=drive2}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l70 lab=delay2}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l71 lab=VSS}
T {second RC stage, same as the first} 1960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=CD2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l72 lab=delay2}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MD3P L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l75 lab=delay2}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l76 lab=delay3}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l77 lab=VDD}
T {receiver, same as the first so the thresholds cancel} 2160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MD3N L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l78 lab=delay3}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l79 lab=delay2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l81 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2300 0 0 0 {name=X8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2260 0 0 1 {name=l82 lab=delay3}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l83 lab=lead}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 300 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2280 300 0 1 {name=l85 lab=lead}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l86 lab=lead_n}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l87 lab=VDD}
T {dead time: both bottom plates high; short-channel gates only, since the kit delay cell's long-channel inner stages overshoot the rails} 2360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l88 lab=lead_n}
C {devices/lab_pin.sym} 2280 500 0 1 {name=l89 lab=lead}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2500 400 0 0 {name=RT L=9 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 370 0 1 {name=l92 lab=lead_n}
C {devices/lab_pin.sym} 2500 430 0 1 {name=l93 lab=dead1}
C {devices/lab_pin.sym} 2480 400 0 1 {name=l94 lab=VSS}
T {dead-time RC, about 0.5 ns to the receiver threshold} 2560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CT model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l95 lab=dead1}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 600 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l98 lab=dead1}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l99 lab=lag}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l100 lab=VDD}
T {receiver: the ramp is short, so a minimum inverter draws little crowbar} 2760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l101 lab=lag}
C {devices/lab_pin.sym} 2680 800 0 1 {name=l102 lab=dead1}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l104 lab=VSS}
C {sky130_stdcells/or2_1.sym} 3100 0 0 0 {name=X20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3040 -20 0 1 {name=l105 lab=lead}
C {devices/lab_pin.sym} 3040 20 0 1 {name=l106 lab=lag}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l107 lab=ph1}
T {ph1 rises with lead and falls with lag} 3040 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3100 300 0 0 {name=X21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3040 280 0 1 {name=l108 lab=lead}
C {devices/lab_pin.sym} 3040 320 0 1 {name=l109 lab=lag}
C {devices/lab_pin.sym} 3160 300 0 1 {name=l110 lab=ph2}
T {ph2 falls with lag and rises with lead} 3040 230 0 0 0.2 0.2 {}
