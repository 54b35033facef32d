v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=cmp_clk}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=go}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mclock L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=reset}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {tail clock switch: short, charges cs within 1 ns at tt} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=Mstop L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l6 lab=decided}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=cs}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l8 lab=VDD}
T {self-timed stop: opens once outputs differ} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -360 0 0 {name=Minp L=2 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l9 lab=cs}
C {devices/lab_pin.sym} -220 -360 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l11 lab=xa}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l12 lab=cs}
T {hvt, W*L 8 um2: 2.8 mV offset sigma of the pair; the higher threshold keeps it saturated while the latch conducts; well on cs} -140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -360 0 0 {name=Minn L=2 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l13 lab=cs}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l15 lab=xb}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l16 lab=cs}
T {hvt, W*L 8 um2: 2.8 mV offset sigma of the pair; the higher threshold keeps it saturated while the latch conducts; well on cs} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=Mlatchpa L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l17 lab=xa}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l18 lab=ob}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l19 lab=oa}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l20 lab=cs}
T {wide, short: cascodes the input pair, so its own Vt mismatch counts less (lvt leaks at fast and drains cs after the stop); well on cs} -140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=Mlatchpb L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l21 lab=xb}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l22 lab=oa}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l23 lab=ob}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l24 lab=cs}
T {wide, short: cascodes the input pair, so its own Vt mismatch counts less (lvt leaks at fast and drains cs after the stop); well on cs} 260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=Mlatchna L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l25 lab=oa}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l26 lab=ob}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l28 lab=VSS}
T {W*L 1 um2: small offset share; regenerates within 2 ns at tt} -140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=Mlatchnb L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l29 lab=ob}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l30 lab=oa}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l32 lab=VSS}
T {W*L 1 um2: small offset share; regenerates within 2 ns at tt} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -120 0 0 {name=Mresetoa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l33 lab=oa}
C {devices/lab_pin.sym} -520 -120 0 0 {name=l34 lab=reset}
C {devices/lab_pin.sym} -480 -90 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -480 -120 0 1 {name=l36 lab=VSS}
T {minimum: light load on oa} -440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=Mresetob L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l37 lab=ob}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l38 lab=reset}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l40 lab=VSS}
T {minimum: light load on ob} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=Mresetxa L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l41 lab=xa}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l42 lab=reset}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l44 lab=VSS}
T {W*L 0.5 um2: the release of xa sets a share of the offset (a minimum device gave 3.8 mV)} -440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=Mresetxb L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l46 lab=reset}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l48 lab=VSS}
T {W*L 0.5 um2: the release of xa sets a share of the offset (a minimum device gave 3.8 mV)} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mresetp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l50 lab=cmp_clk}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l51 lab=reset}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l52 lab=VDD}
T {reset inverter: drives five small gates} 960 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=Mresetn L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l53 lab=reset}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l54 lab=cmp_clk}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l56 lab=VSS}
T {L 1, slow falling reset: the tail charges cs while Mresetxa and Mresetxb still hold xa and xb, so the input pair does not draw its channel charge from them (-0.5 V with L 0.15)} 960 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=Mbufpa L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l58 lab=oa}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l59 lab=oab}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l60 lab=VDD}
T {hvt, wide: trips above the common-mode rise, off while the stopped winner sags} 960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=Mbufna L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l61 lab=oab}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l62 lab=oa}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l64 lab=VSS}
T {minimum: light load on oa} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=Mbufpb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l66 lab=ob}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l67 lab=obb}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l68 lab=VDD}
T {hvt, wide: trips above the common-mode rise, off while the stopped winner sags} 1360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=Mbufnb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l69 lab=obb}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l70 lab=ob}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l72 lab=VSS}
T {minimum: light load on ob} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdecidedpa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l74 lab=oab}
C {devices/lab_pin.sym} 920 30 0 1 {name=l75 lab=decided}
C {devices/lab_pin.sym} 920 0 0 1 {name=l76 lab=VDD}
T {minimum: drives one tail gate} 960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mdecidedpb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l78 lab=obb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l79 lab=decided}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l80 lab=VDD}
T {minimum: drives one tail gate} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=Mdecidedna L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 1 {name=l81 lab=decided}
C {devices/lab_pin.sym} 880 120 0 0 {name=l82 lab=oab}
C {devices/lab_pin.sym} 920 150 0 1 {name=l83 lab=decidedmid}
C {devices/lab_pin.sym} 920 120 0 1 {name=l84 lab=VSS}
T {W 0.84: holds decidedmid, which a stack of minimum devices left above VDD after decided overshot} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=Mdecidednb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 1 {name=l85 lab=decidedmid}
C {devices/lab_pin.sym} 880 240 0 0 {name=l86 lab=obb}
C {devices/lab_pin.sym} 920 270 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 920 240 0 1 {name=l88 lab=VSS}
T {W 0.84, as Mdecidedna} 960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -300 0 0 {name=Msetgo L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l205 lab=obb}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l206 lab=state}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l207 lab=VDD}
T {hvt: sets the latch when ob wins, overpowers the keeper NMOS at slow, leaks little at fast} 1760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -300 0 0 {name=Mcleargo L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l209 lab=oab}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l210 lab=stateb}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l211 lab=VDD}
T {hvt: clears the latch when oa wins, overpowers the keeper NMOS at slow, leaks little at fast} 2160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -60 0 0 {name=Mkeeppa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l213 lab=stateb}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l214 lab=state}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l215 lab=VDD}
T {hvt, short: clamps the kick of the set gate above VDD, leaks little at fast; never fights the set device} 1760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=Mkeepna L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l216 lab=state}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l217 lab=stateb}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l219 lab=VSS}
T {L 1: yields to Msetgo at slow, holds state against the kick of obb} 1760 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -60 0 0 {name=Mkeeppb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l221 lab=state}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l222 lab=stateb}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l223 lab=VDD}
T {hvt, short: clamps the kick of the set gate above VDD, leaks little at fast; never fights the set device} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=Mkeepnb L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l224 lab=stateb}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l225 lab=state}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l227 lab=VSS}
T {L 1: yields to Mcleargo at slow, holds stateb against the kick of obb} 2160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 240 0 0 {name=Mgop L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l228 lab=VDD}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l229 lab=gob}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l230 lab=go}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l231 lab=VDD}
T {output inverter: go drives one gate input; hvt, since a standard PMOS leaks 75 nA at fast in power-down with go low} 1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=Mgon L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l232 lab=go}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l233 lab=gob}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l235 lab=VSS}
T {output inverter: minimum} 1760 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 240 0 0 {name=Mgobp L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l241 lab=state}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l242 lab=gob}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l243 lab=VDD}
T {isolating inverter: keeps the kick of the go load off the keepers; hvt against leakage} 2160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=Mgobn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l244 lab=gob}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l245 lab=state}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l247 lab=VSS}
T {isolating inverter: minimum} 2160 320 0 0 0.2 0.2 {}
