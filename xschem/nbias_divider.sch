v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=bias_en}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=VNEG}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=vfb}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=vzero}
T {Reference divider: null at VNEG = -VREF * 69/70} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=Minvp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l8 sel=true lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l9 sel=true lab=bias_en}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l10 sel=true lab=enable_b}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l11 sel=true lab=VDD}
T {inverter for the switch gate} -240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l12 sel=true lab=enable_b}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l13 sel=true lab=bias_en}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l14 sel=true lab=VSS}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l15 sel=true lab=VSS}
T {minimum, drives only two gates} -240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=Mswitch L=0.35 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l16 sel=true lab=VREF}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 sel=true lab=enable_b}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l18 sel=true lab=top}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l19 sel=true lab=VDD}
T {low-threshold PMOS only: about 1 kohm at ss -40 C with VSG = 1.0 V and its n-well at VDD (a pfet_01v8 of 8/0.15 gave 40 kohm and moved the null by 6 mV); no n+ junction on the divider, which can fall below ground} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mpulldown L=2 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l20 sel=true lab=top}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 sel=true lab=enable_b}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l22 sel=true lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l23 sel=true lab=VSS}
T {holds the divider top at ground in power-down; long and weak so the crowbar at the switch edges is tiny} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=Mtop_capacitor L=4 W=1640 nf=328 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l92 sel=true lab=VSS}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l93 sel=true lab=top}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l94 sel=true lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l95 sel=true lab=VSS}
T {MOS capacitor, 50 pF at 1.0 V: holds top against the comparator kick that Cupper passes, so vfb takes it as vzero does; 3.3 mV apart at tt without it; L 4 inverts within the kick} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 -400 0 0 {name=Rupper1 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l24 sel=true lab=top}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l25 sel=true lab=upper1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 sel=true lab=VSS}
T {216 um: 8 x 626 kohm = 5.01 Mohm, one kit instance per interleaved segment} 430 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 -400 0 0 {name=Rupper2 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l27 sel=true lab=upper1}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l28 sel=true lab=upper2}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l29 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 -400 0 0 {name=Rupper3 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l30 sel=true lab=upper2}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l31 sel=true lab=upper3}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l32 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 640 -400 0 0 {name=Rupper4 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l33 sel=true lab=upper3}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l34 sel=true lab=upper4}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l35 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 -400 0 0 {name=Rupper5 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l36 sel=true lab=upper4}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l37 sel=true lab=upper5}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l38 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 -400 0 0 {name=Rupper6 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l39 sel=true lab=upper5}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l40 sel=true lab=upper6}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -400 0 0 {name=Rupper7 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -430 0 0 {name=l42 sel=true lab=upper6}
C {devices/lab_pin.sym} 880 -370 0 0 {name=l43 sel=true lab=upper7}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l44 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 -400 0 0 {name=Rupper8 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l45 sel=true lab=upper7}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l46 sel=true lab=vfb}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l47 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 -200 0 0 {name=Rlower1 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l48 sel=true lab=vfb}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l49 sel=true lab=lower1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l50 sel=true lab=VSS}
T {212.91 um: 69/70 of an upper segment with its end resistance, null 14 mV above -VREF} 430 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 -200 0 0 {name=Rlower2 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l51 sel=true lab=lower1}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l52 sel=true lab=lower2}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l53 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 -200 0 0 {name=Rlower3 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l54 sel=true lab=lower2}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l55 sel=true lab=lower3}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l56 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 640 -200 0 0 {name=Rlower4 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l57 sel=true lab=lower3}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l58 sel=true lab=lower4}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l59 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 -200 0 0 {name=Rlower5 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l60 sel=true lab=lower4}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l61 sel=true lab=lower5}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l62 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 -200 0 0 {name=Rlower6 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l63 sel=true lab=lower5}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l64 sel=true lab=lower6}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l65 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -200 0 0 {name=Rlower7 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l66 sel=true lab=lower6}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l67 sel=true lab=lower7}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l68 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 -200 0 0 {name=Rlower8 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -230 0 0 {name=l69 sel=true lab=lower7}
C {devices/lab_pin.sym} 960 -170 0 0 {name=l70 sel=true lab=VNEG}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l71 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cupper model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l72 sel=true lab=vfb}
C {devices/lab_pin.sym} 400 30 0 0 {name=l73 sel=true lab=top}
T {3.0 pF across the upper half; top plate on vfb keeps the bottom-plate parasitic off it} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=Clower model=cap_mim_m3_1 W=38.5 L=39.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l74 sel=true lab=vfb}
C {devices/lab_pin.sym} 400 180 0 0 {name=l75 sel=true lab=VNEG}
T {70/69 of Cupper, the inverse of the resistor ratio, so charge balance puts vfb = 0 at the static null; the strip parasitic at vfb is left uncompensated because it holds no charge at vfb = 0} 430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 -400 0 0 {name=Rreplica1 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l76 sel=true lab=vzero}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l77 sel=true lab=replica1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l78 sel=true lab=VSS}
T {two upper and two lower segments: (Ru + Rl)/4 = Ru || Rl within 0.01%} 1230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1280 -400 0 0 {name=Rreplica2 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -430 0 0 {name=l79 sel=true lab=replica1}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l80 sel=true lab=replica2}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l81 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1360 -400 0 0 {name=Rreplica3 L=216 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -430 0 0 {name=l82 sel=true lab=replica2}
C {devices/lab_pin.sym} 1360 -370 0 0 {name=l83 sel=true lab=replica3}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l84 sel=true lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 -400 0 0 {name=Rreplica4 L=212.91 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -430 0 0 {name=l85 sel=true lab=replica3}
C {devices/lab_pin.sym} 1440 -370 0 0 {name=l86 sel=true lab=VSS}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l87 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Creplica_upper model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l88 sel=true lab=vzero}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l89 sel=true lab=VSS}
T {copy of Cupper} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=Creplica_lower model=cap_mim_m3_1 W=38.5 L=39.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l90 sel=true lab=vzero}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l91 sel=true lab=VSS}
T {copy of Clower, so vzero sees the divider output impedance} 1230 140 0 0 0.2 0.2 {}
