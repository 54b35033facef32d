Supply breakdown test deck
.subckt driver VDD VSS in out
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends driver
.subckt keeper VDD VSS node
XMN VDD node VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends keeper
.subckt header VDD out
XMP VDD VDD out VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends header
.subckt top VDD VSS a b c d
xdriver VDD VSS a b driver
xkeeper VDD VSS c keeper
xheader VDD d header
.ends top
xdut vdd 0 a b c d top
.end
