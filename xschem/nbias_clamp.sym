v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 7 -120 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 7 -120 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=clamp_on dir=in}
L 7 -120 50 -80 50 {}
T {clamp_on} -75 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VNEG dir=inout}
L 7 -120 70 -80 70 {}
T {VNEG} -75 64 0 0 0.2 0.2 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
