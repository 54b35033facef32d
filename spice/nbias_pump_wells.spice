* Nbias pump deep n-well diodes

* Add the junctions of the output switches' deep n-well, which Magic's extraction leaves out.
* It returns only 8.8 fF from VNEG to VDD for the p-well over the deep n-well, with no
* junction current, so the extracted pump and these diodes overlap by that capacitance.
* Areas in um2 and perimeters in um come from layout/nbias_pump.tcl: a 10.82 x 9.19 um deep
* n-well, its isolated p-well inside the 1.03 um nwell ring, and the ring's outer edge 0.4 um
* beyond the deep n-well.
.subckt nbias_pump_wells VDD VSS VNEG
xpw2dn VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=62.46 perim=31.78
xps2dn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=99.44 perim=43.22
.ends nbias_pump_wells
