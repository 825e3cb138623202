v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: banded three-stage CMOS inverter ring (Palermo 2000, sections II and III). A drives B drives C drives A.} -40 -560 0 0 0.15 0.15 {}
T {Each node drives C_C through an NMOS resistor gated by VCTRL (raising VCTRL couples more of C_C and of the resistor's channel: slower, Kvco < 0),} -40 -548 0 0 0.15 0.15 {}
T {and a thermometer bank of 16 equal MIM units, each through an NMOS switch gated by BAND[k]: band b has BAND[k] = 1 for k < b, band 0 is the fastest.} -40 -536 0 0 0.15 0.15 {}
T {17 bands (BAND15..BAND0 switch units); BAND18..BAND16 are ports that connect to nothing, so codes above 16 equal band 16.} -40 -524 0 0 0.15 0.15 {}
T {Every node goes through an equal two-inverter tap buffer to CKA, CKB, CKC (full swing, in phase with the node).} -40 -512 0 0 0.15 0.15 {}
T {Wire loads are not drawn here: the benches simulate the extracted layout (layout/ring.tcl).} -40 -500 0 0 0.15 0.15 {}
T {Sizes from the ring bench (make bench-ring, CORNER=tt/ss/ff): range, overlap and local Kvco at the bias ladder's VL and VH (0.45, 0.75 VDD).} -40 -488 0 0 0.15 0.15 {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 -420 0 0 {name=p2 lab=BAND18}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=BAND17}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=BAND16}
C {ipin.sym} -300 -360 0 0 {name=p5 lab=BAND15}
C {ipin.sym} -300 -340 0 0 {name=p6 lab=BAND14}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=BAND13}
C {ipin.sym} -300 -300 0 0 {name=p8 lab=BAND12}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=BAND11}
C {ipin.sym} -300 -260 0 0 {name=p10 lab=BAND10}
C {ipin.sym} -300 -240 0 0 {name=p11 lab=BAND9}
C {ipin.sym} -300 -220 0 0 {name=p12 lab=BAND8}
C {ipin.sym} -300 -200 0 0 {name=p13 lab=BAND7}
C {ipin.sym} -300 -180 0 0 {name=p14 lab=BAND6}
C {ipin.sym} -300 -160 0 0 {name=p15 lab=BAND5}
C {ipin.sym} -300 -140 0 0 {name=p16 lab=BAND4}
C {ipin.sym} -300 -120 0 0 {name=p17 lab=BAND3}
C {ipin.sym} -300 -100 0 0 {name=p18 lab=BAND2}
C {ipin.sym} -300 -80 0 0 {name=p19 lab=BAND1}
C {ipin.sym} -300 -60 0 0 {name=p20 lab=BAND0}
C {opin.sym} -300 -40 0 0 {name=p21 lab=CKA}
C {opin.sym} -300 -20 0 0 {name=p22 lab=CKB}
C {opin.sym} -300 0 0 0 {name=p23 lab=CKC}
C {iopin.sym} -300 20 0 0 {name=p24 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p25 lab=VSS}
T {---- stage A: input C, node A, tap CKA ----} -20 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=0.2 W=10.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=C}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA L=0.2 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=C}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {MPA pfet 11/0.2 nf=2: pull-up. L = 0.2, not 0.3: at 0.3 the gate load of the next stage} 40 -220 0 0 0.15 0.15 {}
T {capped band 0 at VL at 1.21 GHz (ss). W = 2 x MN: the tuned load slows mainly the rising edge.} 40 -208 0 0 0.15 0.15 {}
T {With MNA: band 0 at VL 1.78 GHz (tt), 1.45 GHz (ss), with the wire loads below.} 40 -196 0 0 0.15 0.15 {}
T {MNA nfet 5.5/0.2: pull-down. Half the first cut's width, so the bank's units} 40 150 0 0 0.15 0.15 {}
T {weigh more against the fixed load: 17 bands reach 549 MHz at ff (VH).} 40 162 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRA L=0.3 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=CCA}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CCA model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=CCA}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=VSS}
T {MRA nfet 30/0.3 nf=6: the NMOS resistor (gate VCTRL). It couples C_C and its own} 280 60 0 0 0.15 0.15 {}
T {channel to node A while the node is below VCTRL - Vt. L = 0.3: lower Vt than at 0.15 (0.59 V} 280 72 0 0 0.15 0.15 {}
T {against 0.66 V at ss, 125 C), so the tuning has begun by VL at ss; W = 30 keeps R low} 280 84 0 0 0.15 0.15 {}
T {near the onset. Its channel (~75 fF of gate) is part of the tuned load.} 280 96 0 0 0.15 0.15 {}
T {CCA mim 3 x 3 (~20 fF): C_C; c0 on the resistor,} 400 -120 0 0 0.15 0.15 {}
T {c1 on VSS (draw it as the met3 bottom plate). With MR it tunes} 400 -108 0 0 0.15 0.15 {}
T {band 0 across VL..VH (tt), Kvco -389 MHz/V} 400 -96 0 0 0.15 0.15 {}
T {at 1 GHz (tt); band 0's span is ~0.3 of its period,} 400 -84 0 0 0.15 0.15 {}
T {so its local Kvco keeps >= 60% of its peak (f^2 compression).} 400 -72 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MSA[15:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 -30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 840 30 0 1 {name=l22 lab=UA15,UA14,UA13,UA12,UA11,UA10,UA9,UA8,UA7,UA6,UA5,UA4,UA3,UA2,UA1,UA0}
C {lab_pin.sym} 800 0 0 0 {name=l23 lab=BAND15,BAND14,BAND13,BAND12,BAND11,BAND10,BAND9,BAND8,BAND7,BAND6,BAND5,BAND4,BAND3,BAND2,BAND1,BAND0}
C {lab_pin.sym} 840 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CUA[15:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l25 lab=UA15,UA14,UA13,UA12,UA11,UA10,UA9,UA8,UA7,UA6,UA5,UA4,UA3,UA2,UA1,UA0}
C {lab_pin.sym} 940 30 0 1 {name=l26 lab=VSS}
T {MSA[15:0] nfet 1.5/0.15: bank switches on the node side, gate BAND[k].} 800 60 0 0 0.15 0.15 {}
T {Minimum L for Ron (~1.5 kOhm x 26 fF = 40 ps against >= 150 ps edges); W = 1.5:} 800 72 0 0 0.15 0.15 {}
T {each off switch adds ~1.2 fF to the node (W = 2.5 cost 7% of band-0 speed).} 800 84 0 0 0.15 0.15 {}
T {CUA[15:0] mim 3.5 x 3.5 (~26 fF), c1 on VSS:} 920 -120 0 0 0.15 0.15 {}
T {one band step; the largest steps (top of the bank)} 920 -108 0 0 0.15 0.15 {}
T {stay near half a band's span: overlap >= 48% at every corner.} 920 -96 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -100 0 0 {name=MT1PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -70 0 1 {name=l29 lab=TA}
C {lab_pin.sym} 1180 -130 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1140 -100 0 0 {name=l31 lab=A}
C {lab_pin.sym} 1180 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MT1NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 70 0 1 {name=l33 lab=TA}
C {lab_pin.sym} 1180 130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1140 100 0 0 {name=l35 lab=A}
C {lab_pin.sym} 1180 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=MT2PA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -70 0 1 {name=l37 lab=CKA}
C {lab_pin.sym} 1340 -130 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1300 -100 0 0 {name=l39 lab=TA}
C {lab_pin.sym} 1340 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=MT2NA L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 70 0 1 {name=l41 lab=CKA}
C {lab_pin.sym} 1340 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1300 100 0 0 {name=l43 lab=TA}
C {lab_pin.sym} 1340 100 0 1 {name=l44 lab=VSS}
T {MT1 1/0.5, L 0.15: tap input, ~3 fF on the node, equal on all} 1140 160 0 0 0.15 0.15 {}
T {three nodes; minimum L: outside the ring's loop. MT2 3/1.5:} 1140 172 0 0 0.15 0.15 {}
T {sized for ~25 fF (CKA: div2, outdrv and wire).} 1140 184 0 0 0.15 0.15 {}
T {---- stage B: input A, node B, tap CKB ----} 1680 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MPB L=0.2 W=10.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -70 0 1 {name=l45 lab=B}
C {lab_pin.sym} 1720 -130 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l47 lab=A}
C {lab_pin.sym} 1720 -100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNB L=0.2 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 70 0 1 {name=l49 lab=B}
C {lab_pin.sym} 1720 130 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1680 100 0 0 {name=l51 lab=A}
C {lab_pin.sym} 1720 100 0 1 {name=l52 lab=VSS}
T {MPB, MNB: as stage A} 1740 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRB L=0.3 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 lab=B}
C {lab_pin.sym} 2020 30 0 1 {name=l54 lab=CCB}
C {lab_pin.sym} 1980 0 0 0 {name=l55 lab=VCTRL}
C {lab_pin.sym} 2020 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=CCB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=CCB}
C {lab_pin.sym} 2120 30 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MSB[15:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 1 {name=l65 lab=B}
C {lab_pin.sym} 2540 30 0 1 {name=l66 lab=UB15,UB14,UB13,UB12,UB11,UB10,UB9,UB8,UB7,UB6,UB5,UB4,UB3,UB2,UB1,UB0}
C {lab_pin.sym} 2500 0 0 0 {name=l67 lab=BAND15,BAND14,BAND13,BAND12,BAND11,BAND10,BAND9,BAND8,BAND7,BAND6,BAND5,BAND4,BAND3,BAND2,BAND1,BAND0}
C {lab_pin.sym} 2540 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=CUB[15:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 1 {name=l69 lab=UB15,UB14,UB13,UB12,UB11,UB10,UB9,UB8,UB7,UB6,UB5,UB4,UB3,UB2,UB1,UB0}
C {lab_pin.sym} 2640 30 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -100 0 0 {name=MT1PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 -70 0 1 {name=l73 lab=TB}
C {lab_pin.sym} 2880 -130 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2840 -100 0 0 {name=l75 lab=B}
C {lab_pin.sym} 2880 -100 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 100 0 0 {name=MT1NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 70 0 1 {name=l77 lab=TB}
C {lab_pin.sym} 2880 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2840 100 0 0 {name=l79 lab=B}
C {lab_pin.sym} 2880 100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -100 0 0 {name=MT2PB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3040 -70 0 1 {name=l81 lab=CKB}
C {lab_pin.sym} 3040 -130 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 3000 -100 0 0 {name=l83 lab=TB}
C {lab_pin.sym} 3040 -100 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3020 100 0 0 {name=MT2NB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3040 70 0 1 {name=l85 lab=CKB}
C {lab_pin.sym} 3040 130 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3000 100 0 0 {name=l87 lab=TB}
C {lab_pin.sym} 3040 100 0 1 {name=l88 lab=VSS}
T {---- stage C: input B, node C, tap CKC ----} 3380 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=MPC L=0.2 W=10.4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -70 0 1 {name=l89 lab=C}
C {lab_pin.sym} 3420 -130 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 3380 -100 0 0 {name=l91 lab=B}
C {lab_pin.sym} 3420 -100 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MNC L=0.2 W=5.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 70 0 1 {name=l93 lab=C}
C {lab_pin.sym} 3420 130 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 3380 100 0 0 {name=l95 lab=B}
C {lab_pin.sym} 3420 100 0 1 {name=l96 lab=VSS}
T {MPC, MNC: as stage A} 3440 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MRC L=0.3 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 -30 0 1 {name=l97 lab=C}
C {lab_pin.sym} 3720 30 0 1 {name=l98 lab=CCC}
C {lab_pin.sym} 3680 0 0 0 {name=l99 lab=VCTRL}
C {lab_pin.sym} 3720 0 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3820 0 0 0 {name=CCC model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l101 lab=CCC}
C {lab_pin.sym} 3820 30 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4220 0 0 0 {name=MSC[15:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4240 -30 0 1 {name=l109 lab=C}
C {lab_pin.sym} 4240 30 0 1 {name=l110 lab=UC15,UC14,UC13,UC12,UC11,UC10,UC9,UC8,UC7,UC6,UC5,UC4,UC3,UC2,UC1,UC0}
C {lab_pin.sym} 4200 0 0 0 {name=l111 lab=BAND15,BAND14,BAND13,BAND12,BAND11,BAND10,BAND9,BAND8,BAND7,BAND6,BAND5,BAND4,BAND3,BAND2,BAND1,BAND0}
C {lab_pin.sym} 4240 0 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 0 0 0 {name=CUC[15:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 1 {name=l113 lab=UC15,UC14,UC13,UC12,UC11,UC10,UC9,UC8,UC7,UC6,UC5,UC4,UC3,UC2,UC1,UC0}
C {lab_pin.sym} 4340 30 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -100 0 0 {name=MT1PC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4580 -70 0 1 {name=l117 lab=TC}
C {lab_pin.sym} 4580 -130 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 4540 -100 0 0 {name=l119 lab=C}
C {lab_pin.sym} 4580 -100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4560 100 0 0 {name=MT1NC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4580 70 0 1 {name=l121 lab=TC}
C {lab_pin.sym} 4580 130 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 4540 100 0 0 {name=l123 lab=C}
C {lab_pin.sym} 4580 100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -100 0 0 {name=MT2PC L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4740 -70 0 1 {name=l125 lab=CKC}
C {lab_pin.sym} 4740 -130 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 4700 -100 0 0 {name=l127 lab=TC}
C {lab_pin.sym} 4740 -100 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4720 100 0 0 {name=MT2NC L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4740 70 0 1 {name=l129 lab=CKC}
C {lab_pin.sym} 4740 130 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 4700 100 0 0 {name=l131 lab=TC}
C {lab_pin.sym} 4740 100 0 1 {name=l132 lab=VSS}
