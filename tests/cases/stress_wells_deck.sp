Stress test deck with wells
.subckt cell VDD VSS in out pwell nwell
XMN out in VSS pwell sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
XMP out in VDD nwell sky130_fd_pr__pfet_01v8 L=0.15 W=1
XC1 out in sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cell
.subckt wells VDD VSS pwell deep
dpw2dn pwell deep nbias_pw2dn area=10 pj=12
dps2dn VSS deep nbias_ps2dn area=20 pj=18
.model nbias_pw2dn d
.model nbias_ps2dn d
.ends wells
.subckt top VDD VSS a b pw nw dnw
x1 VDD VSS a b pw nw cell
xwells VDD VSS pw dnw wells
.ends top
xdut vdd 0 a b pw nw dnw top
rbench a 0 1k
.control
tran 1n 1u
.endc
.end
