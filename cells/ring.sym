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
L 4 80 -20 80 460 {}
L 4 80 460 -80 460 {}
L 4 -80 460 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
T {VCTRL} -75 -8 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BAND18 dir=in}
T {BAND18} -75 12 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=BAND17 dir=in}
T {BAND17} -75 32 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BAND16 dir=in}
T {BAND16} -75 52 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=BAND15 dir=in}
T {BAND15} -75 72 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=BAND14 dir=in}
T {BAND14} -75 92 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=BAND13 dir=in}
T {BAND13} -75 112 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=BAND12 dir=in}
T {BAND12} -75 132 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=BAND11 dir=in}
T {BAND11} -75 152 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=BAND10 dir=in}
T {BAND10} -75 172 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=BAND9 dir=in}
T {BAND9} -75 192 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=BAND8 dir=in}
T {BAND8} -75 212 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=BAND7 dir=in}
T {BAND7} -75 232 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=BAND6 dir=in}
T {BAND6} -75 252 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=BAND5 dir=in}
T {BAND5} -75 272 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=BAND4 dir=in}
T {BAND4} -75 292 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=BAND3 dir=in}
T {BAND3} -75 312 0 0 0.15 0.15 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=BAND2 dir=in}
T {BAND2} -75 332 0 0 0.15 0.15 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=BAND1 dir=in}
T {BAND1} -75 352 0 0 0.15 0.15 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=BAND0 dir=in}
T {BAND0} -75 372 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CKA dir=out}
T {CKA} 45 -8 0 0 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=CKB dir=out}
T {CKB} 45 12 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=CKC dir=out}
T {CKC} 45 32 0 0 0.15 0.15 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=VDD dir=inout}
T {VDD} -75 392 0 0 0.15 0.15 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=VSS dir=inout}
T {VSS} -75 412 0 0 0.15 0.15 {}
T {@symname} -30 -35 0 0 0.2 0.2 {}
T {@name} -30 465 0 0 0.2 0.2 {}
