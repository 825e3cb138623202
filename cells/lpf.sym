v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 137.5 -162.5 142.5 -157.5 {name=VCTRL dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=VINT dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VM dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VTA dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VTB dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VFORCE dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VSEL1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VSEL0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VDD dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=VSS dir=inout}
L 4 120 -160 140 -160 {}
T {VCTRL} 115 -166 0 1 0.15 0.15 {}
L 4 120 -120 140 -120 {}
T {VINT} 115 -126 0 1 0.15 0.15 {}
L 4 -140 -160 -120 -160 {}
T {VM} -115 -166 0 0 0.15 0.15 {}
L 4 -140 -120 -120 -120 {}
T {VTA} -115 -126 0 0 0.15 0.15 {}
L 4 -140 -80 -120 -80 {}
T {VTB} -115 -86 0 0 0.15 0.15 {}
L 4 -140 -40 -120 -40 {}
T {VFORCE} -115 -46 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
T {VSEL1} -115 -6 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
T {VSEL0} -115 34 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
T {VDD} -115 74 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
T {VSS} -115 114 0 0 0.15 0.15 {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 220 {}
L 4 120 220 -120 220 {}
L 4 -120 220 -120 -180 {}
T {@symname} -40 -215 0 0 0.2 0.2 {}
T {@name} -40 225 0 0 0.2 0.2 {}
