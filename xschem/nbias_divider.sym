v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 7 -120 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 7 -120 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VREF dir=in}
L 7 -120 50 -80 50 {}
T {VREF} -75 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=bias_en dir=in}
L 7 -120 70 -80 70 {}
T {bias_en} -75 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VNEG dir=inout}
L 7 -120 90 -80 90 {}
T {VNEG} -75 84 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vfb dir=out}
L 7 80 10 120 10 {}
T {vfb} 75 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vzero dir=out}
L 7 80 30 120 30 {}
T {vzero} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
