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
L 4 80 -20 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK2 dir=in}
T {CK2} -75 -8 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=NSEL2 dir=in}
T {NSEL2} -75 22 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NSEL1 dir=in}
T {NSEL1} -75 52 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=NSEL0 dir=in}
T {NSEL0} -75 82 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=RSTB dir=in}
T {RSTB} -75 112 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=FB dir=out}
T {FB} 59 -8 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VDD dir=inout}
T {VDD} -75 172 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=VSS dir=inout}
T {VSS} -75 202 0 0 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 265 0 0 0.2 0.2 {}
