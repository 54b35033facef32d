Stress test deck
.subckt cell VDD VSS in out body
XM1 out in VSS body sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
XC1 out in sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cell
.subckt top VDD VSS a b well
x1 VDD VSS a b well cell
.ends top
xdut vdd 0 a b well top
rbench a 0 1k
.control
tran 1n 1u
.endc
.end
