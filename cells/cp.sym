v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 130 -200 130 200 {}
L 4 130 200 -130 200 {}
L 4 -130 200 -130 -200 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=UP dir=in}
L 4 -150 -170 -130 -170 {}
T {UP} -125 -180 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=UPB dir=in}
L 4 -150 -140 -130 -140 {}
T {UPB} -125 -150 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=DN dir=in}
L 4 -150 -110 -130 -110 {}
T {DN} -125 -120 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=DNB dir=in}
L 4 -150 -80 -130 -80 {}
T {DNB} -125 -90 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VCTRL dir=inout}
L 4 130 -20 150 -20 {}
T {VCTRL} 60 -30 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=ICP4 dir=in}
L 4 -150 -50 -130 -50 {}
T {ICP4} -125 -60 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=ICP3 dir=in}
L 4 -150 -20 -130 -20 {}
T {ICP3} -125 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=ICP2 dir=in}
L 4 -150 10 -130 10 {}
T {ICP2} -125 0 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ICP1 dir=in}
L 4 -150 40 -130 40 {}
T {ICP1} -125 30 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=ICP0 dir=in}
L 4 -150 70 -130 70 {}
T {ICP0} -125 60 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=CP_EN dir=in}
L 4 -150 100 -130 100 {}
T {CP_EN} -125 90 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=IREF dir=in}
L 4 -150 130 -130 130 {}
T {IREF} -125 120 0 0 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
L 4 0 -220 0 -200 {}
T {VDD} 5 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 0 220 0 200 {}
T {VSS} 5 175 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.3 0.3 {}
T {@name} 100 -230 0 0 0.2 0.2 {}
