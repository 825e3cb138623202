v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK dir=in}
T {CK} -75 -8 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CK2 dir=out}
T {CK2} 51 -8 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RSTB dir=in}
T {RSTB} -75 22 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VDD dir=inout}
T {VDD} -75 82 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {VSS} -75 112 0 0 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 175 0 0 0.2 0.2 {}
