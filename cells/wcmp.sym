v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 130 -100 130 100 {}
L 4 130 100 -130 100 {}
L 4 -130 100 -130 -100 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -10 -130 -10 {}
L 4 130 -70 150 -70 {}
L 4 130 -40 150 -40 {}
L 4 -150 50 -130 50 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=VINT dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VL dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VH dir=in}
B 5 147.5 -72.5 152.5 -67.5 {name=CMP_HI dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=CMP_LO dir=out}
B 5 -152.5 47.5 -147.5 52.5 {name=IREF dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 100 -130 0 0 0.2 0.2 {}
T {VINT} -125 -80 0 0 0.2 0.2 {}
T {VL} -125 -50 0 0 0.2 0.2 {}
T {VH} -125 -20 0 0 0.2 0.2 {}
T {CMP_HI} 60 -80 0 0 0.2 0.2 {}
T {CMP_LO} 60 -50 0 0 0.2 0.2 {}
T {IREF} -125 40 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
