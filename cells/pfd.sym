v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -60 100 -60 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 -100 60 -80 60 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=REF dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=FB dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=UP dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=UPB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=DN dir=out}
B 5 97.5 27.5 102.5 32.5 {name=DNB dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
T {@symname} -30 -105 0 0 0.2 0.2 {}
T {@name} -30 95 0 0 0.2 0.2 {}
T {REF} -75 -65 0 0 0.15 0.15 {}
T {FB} -75 -35 0 0 0.15 0.15 {}
T {VDD} -75 55 0 0 0.15 0.15 {}
T {VSS} -75 68 0 0 0.15 0.15 {}
T {UP} 55 -65 0 0 0.15 0.15 {}
T {UPB} 50 -35 0 0 0.15 0.15 {}
T {DN} 55 -5 0 0 0.15 0.15 {}
T {DNB} 50 25 0 0 0.15 0.15 {}
