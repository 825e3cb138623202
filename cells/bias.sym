v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 80 -80 80 {}
L 4 -100 90 -80 90 {}
L 4 80 -80 100 -80 {}
L 4 80 -50 100 -50 {}
L 4 80 -20 100 -20 {}
L 4 80 10 100 10 {}
L 4 80 40 100 40 {}
L 4 80 70 100 70 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PD dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=IREF dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=VL dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VM dir=out}
B 5 97.5 7.5 102.5 12.5 {name=VH dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VTA dir=out}
B 5 97.5 67.5 102.5 72.5 {name=VTB dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=VSS dir=inout}
T {@symname} -30 -125 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
T {PD} -75 -85 0 0 0.15 0.15 {}
T {VDD} -75 75 0 0 0.15 0.15 {}
T {VSS} -75 90 0 0 0.15 0.15 {}
T {IREF} 45 -85 0 0 0.15 0.15 {}
T {VL} 55 -55 0 0 0.15 0.15 {}
T {VM} 55 -25 0 0 0.15 0.15 {}
T {VH} 55 5 0 0 0.15 0.15 {}
T {VTA} 50 35 0 0 0.15 0.15 {}
T {VTB} 50 65 0 0 0.15 0.15 {}
