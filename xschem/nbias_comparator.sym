v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cmp_clk dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=go dir=out}
T {VDD} -75 -46 0 0 0.15 0.15 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
T {cmp_clk} -75 -26 0 0 0.15 0.15 {}
T {inp} -75 -6 0 0 0.15 0.15 {}
T {inn} -75 14 0 0 0.15 0.15 {}
T {go} 55 -6 0 0 0.15 0.15 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 64 0 0 0.2 0.2 {}
