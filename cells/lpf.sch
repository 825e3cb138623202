v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=VM}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=VTA}
C {ipin.sym} -400 -1320 0 0 {name=p3 lab=VTB}
C {ipin.sym} -400 -1280 0 0 {name=p4 lab=VFORCE}
C {ipin.sym} -400 -1240 0 0 {name=p5 lab=VSEL1}
C {ipin.sym} -400 -1200 0 0 {name=p6 lab=VSEL0}
C {iopin.sym} -200 -1400 0 0 {name=p7 lab=VCTRL}
C {iopin.sym} -200 -1360 0 0 {name=p8 lab=VINT}
C {iopin.sym} -200 -1320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -1280 0 0 {name=p10 lab=VSS}
T {lpf: loop filter (R, C1, C2) with the forcing buffer on VINT} -400 -1560 0 0 0.4 0.4 {}
T {VFORCE = 1 and VSEL != 11: a symmetric OTA in unity gain pulls VINT to VM (00), VTA (01) or VTB (10).} -400 -1510 0 0 0.2 0.2 {}
T {Otherwise the buffer draws no current and a transmission gate parts its output X from VINT.} -400 -1485 0 0 0.2 0.2 {}
T {Tap select and enable logic} 0 -1270 0 0 0.3 0.3 {}
T {VSEL1 inverted: feeds two NOR gates} -40 -1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -1130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -20 -1100 0 0 {name=l12 lab=VSEL1}
C {lab_pin.sym} 20 -1070 0 1 {name=l13 lab=S1B}
C {lab_pin.sym} 20 -1100 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -980 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -1010 0 1 {name=l15 lab=S1B}
C {lab_pin.sym} -20 -980 0 0 {name=l16 lab=VSEL1}
C {lab_pin.sym} 20 -950 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 -980 0 1 {name=l18 lab=VSS}
T {VSEL0 inverted: feeds two NOR gates} 480 -1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -1100 0 0 {name=MI0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -1130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 500 -1100 0 0 {name=l20 lab=VSEL0}
C {lab_pin.sym} 540 -1070 0 1 {name=l21 lab=S0B}
C {lab_pin.sym} 540 -1100 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -980 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -1010 0 1 {name=l23 lab=S0B}
C {lab_pin.sym} 500 -980 0 0 {name=l24 lab=VSEL0}
C {lab_pin.sym} 540 -950 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 540 -980 0 1 {name=l26 lab=VSS}
T {SM = VSEL 00 (VM); series PMOS 4x NMOS width} 1000 -1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1200 0 0 {name=MNMPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -1230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 -1200 0 0 {name=l28 lab=VSEL1}
C {lab_pin.sym} 1060 -1170 0 1 {name=l29 lab=NM_S}
C {lab_pin.sym} 1060 -1200 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1100 0 0 {name=MNMPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -1130 0 1 {name=l31 lab=NM_S}
C {lab_pin.sym} 1020 -1100 0 0 {name=l32 lab=VSEL0}
C {lab_pin.sym} 1060 -1070 0 1 {name=l33 lab=SM}
C {lab_pin.sym} 1060 -1100 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -980 0 0 {name=MNMNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -1010 0 1 {name=l35 lab=SM}
C {lab_pin.sym} 1020 -980 0 0 {name=l36 lab=VSEL1}
C {lab_pin.sym} 1060 -950 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1060 -980 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -980 0 0 {name=MNMNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -1010 0 1 {name=l39 lab=SM}
C {lab_pin.sym} 1280 -980 0 0 {name=l40 lab=VSEL0}
C {lab_pin.sym} 1320 -950 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 -980 0 1 {name=l42 lab=VSS}
T {SA = VSEL 01 (VTA)} 1520 -1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1200 0 0 {name=MNAPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -1230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1540 -1200 0 0 {name=l44 lab=VSEL1}
C {lab_pin.sym} 1580 -1170 0 1 {name=l45 lab=NA_S}
C {lab_pin.sym} 1580 -1200 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1100 0 0 {name=MNAPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -1130 0 1 {name=l47 lab=NA_S}
C {lab_pin.sym} 1540 -1100 0 0 {name=l48 lab=S0B}
C {lab_pin.sym} 1580 -1070 0 1 {name=l49 lab=SA}
C {lab_pin.sym} 1580 -1100 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -980 0 0 {name=MNANA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -1010 0 1 {name=l51 lab=SA}
C {lab_pin.sym} 1540 -980 0 0 {name=l52 lab=VSEL1}
C {lab_pin.sym} 1580 -950 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1580 -980 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -980 0 0 {name=MNANB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -1010 0 1 {name=l55 lab=SA}
C {lab_pin.sym} 1800 -980 0 0 {name=l56 lab=S0B}
C {lab_pin.sym} 1840 -950 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1840 -980 0 1 {name=l58 lab=VSS}
T {SB = VSEL 10 (VTB)} 2040 -1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -1200 0 0 {name=MNBPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -1230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2060 -1200 0 0 {name=l60 lab=S1B}
C {lab_pin.sym} 2100 -1170 0 1 {name=l61 lab=NB_S}
C {lab_pin.sym} 2100 -1200 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -1100 0 0 {name=MNBPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -1130 0 1 {name=l63 lab=NB_S}
C {lab_pin.sym} 2060 -1100 0 0 {name=l64 lab=VSEL0}
C {lab_pin.sym} 2100 -1070 0 1 {name=l65 lab=SB}
C {lab_pin.sym} 2100 -1100 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -980 0 0 {name=MNBNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -1010 0 1 {name=l67 lab=SB}
C {lab_pin.sym} 2060 -980 0 0 {name=l68 lab=S1B}
C {lab_pin.sym} 2100 -950 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2100 -980 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -980 0 0 {name=MNBNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 -1010 0 1 {name=l71 lab=SB}
C {lab_pin.sym} 2320 -980 0 0 {name=l72 lab=VSEL0}
C {lab_pin.sym} 2360 -950 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2360 -980 0 1 {name=l74 lab=VSS}
T {SMB for the VM gate} -40 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=MIMP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} -20 -580 0 0 {name=l76 lab=SM}
C {lab_pin.sym} 20 -550 0 1 {name=l77 lab=SMB}
C {lab_pin.sym} 20 -580 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=MIMN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -490 0 1 {name=l79 lab=SMB}
C {lab_pin.sym} -20 -460 0 0 {name=l80 lab=SM}
C {lab_pin.sym} 20 -430 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 -460 0 1 {name=l82 lab=VSS}
T {SAB for the VTA gate} 480 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -580 0 0 {name=MIAP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -610 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 500 -580 0 0 {name=l84 lab=SA}
C {lab_pin.sym} 540 -550 0 1 {name=l85 lab=SAB}
C {lab_pin.sym} 540 -580 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -460 0 0 {name=MIAN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -490 0 1 {name=l87 lab=SAB}
C {lab_pin.sym} 500 -460 0 0 {name=l88 lab=SA}
C {lab_pin.sym} 540 -430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 540 -460 0 1 {name=l90 lab=VSS}
T {SBB for the VTB gate} 1000 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -580 0 0 {name=MIBP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -610 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1020 -580 0 0 {name=l92 lab=SB}
C {lab_pin.sym} 1060 -550 0 1 {name=l93 lab=SBB}
C {lab_pin.sym} 1060 -580 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=MIBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -490 0 1 {name=l95 lab=SBB}
C {lab_pin.sym} 1020 -460 0 0 {name=l96 lab=SB}
C {lab_pin.sym} 1060 -430 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1060 -460 0 1 {name=l98 lab=VSS}
T {N11 = 0 for VSEL 11: no tap, buffer off} 1520 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -580 0 0 {name=MD11PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -610 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1540 -580 0 0 {name=l100 lab=VSEL1}
C {lab_pin.sym} 1580 -550 0 1 {name=l101 lab=N11}
C {lab_pin.sym} 1580 -580 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -580 0 0 {name=MD11PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -610 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1800 -580 0 0 {name=l104 lab=VSEL0}
C {lab_pin.sym} 1840 -550 0 1 {name=l105 lab=N11}
C {lab_pin.sym} 1840 -580 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -460 0 0 {name=MD11NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -490 0 1 {name=l107 lab=N11}
C {lab_pin.sym} 1540 -460 0 0 {name=l108 lab=VSEL1}
C {lab_pin.sym} 1580 -430 0 1 {name=l109 lab=D11_S}
C {lab_pin.sym} 1580 -460 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -360 0 0 {name=MD11NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -390 0 1 {name=l111 lab=D11_S}
C {lab_pin.sym} 1540 -360 0 0 {name=l112 lab=VSEL0}
C {lab_pin.sym} 1580 -330 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1580 -360 0 1 {name=l114 lab=VSS}
T {ENX = not (VFORCE and N11)} 2040 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -580 0 0 {name=MDFPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -610 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2060 -580 0 0 {name=l116 lab=VFORCE}
C {lab_pin.sym} 2100 -550 0 1 {name=l117 lab=ENX}
C {lab_pin.sym} 2100 -580 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -580 0 0 {name=MDFPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 -610 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2320 -580 0 0 {name=l120 lab=N11}
C {lab_pin.sym} 2360 -550 0 1 {name=l121 lab=ENX}
C {lab_pin.sym} 2360 -580 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -460 0 0 {name=MDFNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -490 0 1 {name=l123 lab=ENX}
C {lab_pin.sym} 2060 -460 0 0 {name=l124 lab=VFORCE}
C {lab_pin.sym} 2100 -430 0 1 {name=l125 lab=DF_S}
C {lab_pin.sym} 2100 -460 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -360 0 0 {name=MDFNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -390 0 1 {name=l127 lab=DF_S}
C {lab_pin.sym} 2060 -360 0 0 {name=l128 lab=N11}
C {lab_pin.sym} 2100 -330 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2100 -360 0 1 {name=l130 lab=VSS}
T {EN: drives MSN (20 um) and M3O/M4O; < 0.2 ns} 2560 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -580 0 0 {name=MIEP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -610 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2580 -580 0 0 {name=l132 lab=ENX}
C {lab_pin.sym} 2620 -550 0 1 {name=l133 lab=EN}
C {lab_pin.sym} 2620 -580 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -460 0 0 {name=MIEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -490 0 1 {name=l135 lab=EN}
C {lab_pin.sym} 2580 -460 0 0 {name=l136 lab=ENX}
C {lab_pin.sym} 2620 -430 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2620 -460 0 1 {name=l138 lab=VSS}
T {ENB: drives MSP (40 um, ~80 fF), MPS, pull-downs} 3080 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -580 0 0 {name=MIEBP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 -610 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3100 -580 0 0 {name=l140 lab=EN}
C {lab_pin.sym} 3140 -550 0 1 {name=l141 lab=ENB}
C {lab_pin.sym} 3140 -580 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -460 0 0 {name=MIEBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3140 -490 0 1 {name=l143 lab=ENB}
C {lab_pin.sym} 3100 -460 0 0 {name=l144 lab=EN}
C {lab_pin.sym} 3140 -430 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3140 -460 0 1 {name=l146 lab=VSS}
T {Tap gates: each tap drives only M1 gate and CVP (~0.7 pF); ladder ~13 kOhm + TG 2 to 21 kOhm: tau up to 24 ns} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MTVMN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l147 lab=VM}
C {lab_pin.sym} -20 -150 0 0 {name=l148 lab=SM}
C {lab_pin.sym} 20 -120 0 1 {name=l149 lab=VP}
C {lab_pin.sym} 20 -150 0 1 {name=l150 lab=VSS}
T {VM to VP, NMOS half} 90 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -20 0 0 {name=MTVMP L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l151 lab=VP}
C {lab_pin.sym} -20 -20 0 0 {name=l152 lab=SMB}
C {lab_pin.sym} 20 10 0 1 {name=l153 lab=VM}
C {lab_pin.sym} 20 -20 0 1 {name=l154 lab=VDD}
T {VM to VP, PMOS half: lvt 1.5/0.35. At ss and -40 C a standard 2/0.15 left this gate at 0.2 MOhm (both halves off); 12 kOhm now} 90 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -150 0 0 {name=MTVTAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -180 0 1 {name=l155 lab=VTA}
C {lab_pin.sym} 540 -150 0 0 {name=l156 lab=SA}
C {lab_pin.sym} 580 -120 0 1 {name=l157 lab=VP}
C {lab_pin.sym} 580 -150 0 1 {name=l158 lab=VSS}
T {VTA to VP, NMOS half} 650 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -20 0 0 {name=MTVTAP L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -50 0 1 {name=l159 lab=VP}
C {lab_pin.sym} 540 -20 0 0 {name=l160 lab=SAB}
C {lab_pin.sym} 580 10 0 1 {name=l161 lab=VTA}
C {lab_pin.sym} 580 -20 0 1 {name=l162 lab=VDD}
T {VTA to VP, PMOS half: lvt 1.5/0.35, as for VM. At ss and -40 C the gate was 39 kOhm with a standard PMOS, 21 kOhm now} 650 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -150 0 0 {name=MTVTBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -180 0 1 {name=l163 lab=VTB}
C {lab_pin.sym} 1100 -150 0 0 {name=l164 lab=SB}
C {lab_pin.sym} 1140 -120 0 1 {name=l165 lab=VP}
C {lab_pin.sym} 1140 -150 0 1 {name=l166 lab=VSS}
T {VTB to VP, NMOS half} 1210 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -20 0 0 {name=MTVTBP L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -50 0 1 {name=l167 lab=VP}
C {lab_pin.sym} 1100 -20 0 0 {name=l168 lab=SBB}
C {lab_pin.sym} 1140 10 0 1 {name=l169 lab=VTB}
C {lab_pin.sym} 1140 -20 0 1 {name=l170 lab=VDD}
T {VTB to VP, PMOS half: lvt 1.5/0.35, as for VM. Not wider: a faster gate draws more of the turn-on kick from the ladder} 1210 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -90 0 0 {name=CVP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -120 0 1 {name=l171 lab=VP}
C {lab_pin.sym} 1700 -60 0 1 {name=l172 lab=VSS}
T {VP hold, 0.52 pF (16 um square): takes M1 channel charge at turn-on (tap kick ~35 mV, not ~170); larger slows a VSEL step} 1790 -115 0 0 0.15 0.15 {}
T {Bias, on only while EN: Iref = (VDD - Vgs(MNB)) / RB ~ 40 uA at tt; lower at ss (VDD -5 %, R +19 %), higher at ff} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 20 280 0 1 {name=l175 lab=RT}
C {lab_pin.sym} 20 250 0 1 {name=l176 lab=VDD}
T {bias enable: ~0.2 kOhm against RB 26 kOhm} 90 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 410 0 0 {name=RB W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 380 0 1 {name=l177 lab=RT}
C {lab_pin.sym} 0 440 0 1 {name=l178 lab=NB}
C {lab_pin.sym} -20 410 0 0 {name=l179 lab=VSS}
T {res_high_po 1 x 80 um ~ 26 kOhm: sets Iref; no current while off} 90 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MNB L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 550 0 1 {name=l180 lab=NB}
C {lab_pin.sym} -20 580 0 0 {name=l181 lab=NB}
C {lab_pin.sym} 20 610 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l183 lab=VSS}
T {reference diode, the tail unit} 90 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 580 0 0 {name=MNBO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 550 0 1 {name=l184 lab=NB}
C {lab_pin.sym} 500 580 0 0 {name=l185 lab=ENB}
C {lab_pin.sym} 540 610 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 540 580 0 1 {name=l187 lab=VSS}
T {off: NB to VSS, tail off} 610 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 850 0 0 {name=MT L=0.5 W=10 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 820 0 1 {name=l188 lab=TL}
C {lab_pin.sym} 500 850 0 0 {name=l189 lab=NB}
C {lab_pin.sym} 540 880 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 540 850 0 1 {name=l191 lab=VSS}
T {tail 6 x Iref ~ 0.22 mA; 60 um wide: at VTA (0.80 V at ss) its Vds falls to 0.12 V and it still gives 0.19 mA} 610 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=M1 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 670 0 1 {name=l192 lab=D1}
C {lab_pin.sym} 1020 700 0 0 {name=l193 lab=VP}
C {lab_pin.sym} 1060 730 0 1 {name=l194 lab=TL}
C {lab_pin.sym} 1060 700 0 1 {name=l195 lab=VSS}
T {input (tap): W/L = 80, moderate inversion: Vgs 0.68 to 0.83 V (with body effect) leaves the tail headroom} 1130 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 700 0 0 {name=M2 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 670 0 1 {name=l196 lab=D2}
C {lab_pin.sym} 1540 700 0 0 {name=l197 lab=VINT}
C {lab_pin.sym} 1580 730 0 1 {name=l198 lab=TL}
C {lab_pin.sym} 1580 700 0 1 {name=l199 lab=VSS}
T {input (feedback): sensed at VINT, after the output switch} 1650 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M3 L=0.35 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 370 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l201 lab=D1}
C {lab_pin.sym} 1060 430 0 1 {name=l202 lab=D1}
C {lab_pin.sym} 1060 400 0 1 {name=l203 lab=VDD}
T {diode load, L = 0.35 (|Vtp| ~ 1 V at L >= 0.5): Vsg ~ 1.1 V keeps M1 at Vds >= 0.24 V at VTB} 1130 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M4 L=0.35 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 370 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1540 400 0 0 {name=l205 lab=D2}
C {lab_pin.sym} 1580 430 0 1 {name=l206 lab=D2}
C {lab_pin.sym} 1580 400 0 1 {name=l207 lab=VDD}
T {diode load, as M3} 1650 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=M5 L=0.35 W=40 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 370 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2060 400 0 0 {name=l209 lab=D1}
C {lab_pin.sym} 2100 430 0 1 {name=l210 lab=X}
C {lab_pin.sym} 2100 400 0 1 {name=l211 lab=VDD}
T {B = 5: sources up to 5 x 0.22 mA = 1.1 mA: 52 pF slews 0.9 V in ~43 ns} 2170 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=M6 L=0.35 W=40 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 370 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 2580 400 0 0 {name=l213 lab=D2}
C {lab_pin.sym} 2620 430 0 1 {name=l214 lab=D7}
C {lab_pin.sym} 2620 400 0 1 {name=l215 lab=VDD}
T {B = 5, to the sinking mirror} 2690 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=M7 L=0.5 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 670 0 1 {name=l216 lab=D7}
C {lab_pin.sym} 2580 700 0 0 {name=l217 lab=D7}
C {lab_pin.sym} 2620 730 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l219 lab=VSS}
T {sink mirror diode} 2690 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 0 0 {name=M8 L=0.5 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 670 0 1 {name=l220 lab=X}
C {lab_pin.sym} 2060 700 0 0 {name=l221 lab=D7}
C {lab_pin.sym} 2100 730 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 2100 700 0 1 {name=l223 lab=VSS}
T {sinks up to 1.1 mA from X} 2170 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 210 0 0 {name=M3O L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 180 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 1020 210 0 0 {name=l225 lab=EN}
C {lab_pin.sym} 1060 240 0 1 {name=l226 lab=D1}
C {lab_pin.sym} 1060 210 0 1 {name=l227 lab=VDD}
T {off: D1 to VDD, M5 off} 1130 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 210 0 0 {name=M4O L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 180 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 1540 210 0 0 {name=l229 lab=EN}
C {lab_pin.sym} 1580 240 0 1 {name=l230 lab=D2}
C {lab_pin.sym} 1580 210 0 1 {name=l231 lab=VDD}
T {off: D2 to VDD, M6 off} 1650 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=M7O L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 870 0 1 {name=l232 lab=D7}
C {lab_pin.sym} 2580 900 0 0 {name=l233 lab=ENB}
C {lab_pin.sym} 2620 930 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l235 lab=VSS}
T {off: D7 to VSS, M8 off} 2690 875 0 0 0.15 0.15 {}
T {Output switch X to VINT: ~0.14 kOhm on (0.15 V at 1.1 mA); off, X sits at VSS} 3300 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 250 0 0 {name=MSN L=0.15 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 220 0 1 {name=l236 lab=X}
C {lab_pin.sym} 3280 250 0 0 {name=l237 lab=EN}
C {lab_pin.sym} 3320 280 0 1 {name=l238 lab=VINT}
C {lab_pin.sym} 3320 250 0 1 {name=l239 lab=VSS}
T {NMOS half: carries the current below ~1 V} 3390 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 410 0 0 {name=MSP L=0.15 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 380 0 1 {name=l240 lab=VINT}
C {lab_pin.sym} 3280 410 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 3320 440 0 1 {name=l242 lab=X}
C {lab_pin.sym} 3320 410 0 1 {name=l243 lab=VDD}
T {PMOS half: 2x for equal on-resistance; off, its Vgs < 0 holds leakage < 1 nA} 3390 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 580 0 0 {name=MXO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 550 0 1 {name=l244 lab=X}
C {lab_pin.sym} 3280 580 0 0 {name=l245 lab=ENB}
C {lab_pin.sym} 3320 610 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 3320 580 0 1 {name=l247 lab=VSS}
T {off: X to VSS} 3390 555 0 0 0.15 0.15 {}
T {Filter (architecture.md, review R4): fc 1.4 MHz, 68 deg} 3300 -1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1100 0 0 {name=R1 W=1 L=60.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1130 0 1 {name=l248 lab=VCTRL}
C {lab_pin.sym} 3300 -1070 0 1 {name=l249 lab=VINT}
C {lab_pin.sym} 3280 -1100 0 0 {name=l250 lab=VSS}
T {R = 20 kOhm: 325 Ohm/sq x 60.66 sq (L + 0.25 um) plus the head; W = 1 um, where the edge error is small} 3390 -1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -850 0 0 {name=C1 model=cap_mim_m3_1 W=27.8 L=27.8 MF=32 spiceprefix=X}
C {lab_pin.sym} 3300 -880 0 1 {name=l251 lab=VINT}
C {lab_pin.sym} 3300 -820 0 1 {name=l252 lab=VSS}
T {C1 = 32 units of 27.8 x 27.8 um (1.5625 pF each) = 50.0 pF, 24,700 um2, a 4 x 8 array} 3390 -875 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -600 0 0 {name=C2 model=cap_mim_m3_1 W=28.13 L=28.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 1 {name=l253 lab=VCTRL}
C {lab_pin.sym} 3300 -570 0 1 {name=l254 lab=VSS}
T {C2 = 1.600 pF ripple capacitor, one 28.13 um square} 3390 -625 0 0 0.15 0.15 {}
