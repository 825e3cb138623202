v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector, dead-zone free. REF sets UP, FB sets DN; UP AND DN resets both.} -40 -520 0 0 0.15 0.15 {}
T {Each half is a static resettable D flip-flop with D = 1: a master AOI21 latch M (armed while its clock is low, cleared by RST)} -40 -508 0 0 0.15 0.15 {}
T {and a slave complex gate QB (set on the clock's rise when armed, cleared by RSTB). No dynamic node: UP holds for as long as FB stays away.} -40 -496 0 0 0.15 0.15 {}
T {Reset: N0 = NAND(QU, QD), RST = not N0 to the masters, RSTB = not RST to the slaves. The loop clock -> QB -> Q -> N0 -> RST -> RSTB -> QB} -40 -484 0 0 0.15 0.15 {}
T {is the reset delay: it sets the minimum UP/DN pulse (212 ps at tt, bench pfd on build/pfd.spice) above the output delay (REF to UP} -40 -472 0 0 0.15 0.15 {}
T {162 ps, same run), so in lock both outputs reach full swing before the reset: no dead zone. Two further delay inverters gave 316 ps at tt.} -40 -460 0 0 0.15 0.15 {}
T {Outputs: UP = not T, T = QB through an always-on pass gate; UPB = not(not QB): both paths two stages; a weak cross-coupled pair} -40 -448 0 0 0.15 0.15 {}
T {aligns the crossings for the pump's steering switches. Every output drives the pump's switch, estimated 10 fF. All L = 0.15.} -40 -436 0 0 0.15 0.15 {}
T {Port order: REF FB UP UPB DN DNB VDD VSS.} -40 -424 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=FB}
C {opin.sym} -300 -240 0 0 {name=p3 lab=UP}
C {opin.sym} -300 -210 0 0 {name=p4 lab=UPB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=DN}
C {opin.sym} -300 -150 0 0 {name=p6 lab=DNB}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNU1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MU}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNU1 1/0.15: master AOI21: MU = not(RST + REF.MBU), the armed flag;} 110 -40 0 0 0.15 0.15 {}
T {reset pull-down, W 1 so MU falls with RSTB:} 110 -28 0 0 0.15 0.15 {}
T {later, the slave's reset fights its set stack and the pulse grows} 110 -16 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNU2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=MU}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=AU}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {MNU2 0.5/0.15: hold stack with MNU3: keeps MU low after a reset while REF} 110 180 0 0 0.15 0.15 {}
T {is high (no re-arm before it falls); off the timing path} 110 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNU3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=AU}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=MBU}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {MNU3 0.5/0.15: hold stack, lower device} 110 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 20 690 0 1 {name=l15 lab=BU}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
T {MPU1 1/0.15: master pull-up in series with the reset: RST wins} 110 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 1 {name=l17 lab=BU}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 20 910 0 1 {name=l19 lab=MU}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VDD}
T {MPU2 1/0.15: re-arms MU = 1 while REF is low (D = 1): a whole half} 110 840 0 0 0.15 0.15 {}
T {period for it, so small} 110 852 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPU3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l21 lab=BU}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=MBU}
C {lab_pin.sym} 20 1130 0 1 {name=l23 lab=MU}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDD}
T {MPU3 1/0.15: holds MU high while REF is high (static)} 110 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNU4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 1 {name=l25 lab=MBU}
C {lab_pin.sym} -20 1320 0 0 {name=l26 lab=MU}
C {lab_pin.sym} 20 1350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l28 lab=VSS}
T {MNU4 0.42/0.15: inverter MU to MBU: feedback only, minimum} 110 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPU4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l30 lab=MU}
C {lab_pin.sym} 20 1570 0 1 {name=l31 lab=MBU}
C {lab_pin.sym} 20 1540 0 1 {name=l32 lab=VDD}
T {MPU4 0.84/0.15: its PMOS, minimum} 110 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNU5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 1 {name=l33 lab=QBU}
C {lab_pin.sym} -20 1760 0 0 {name=l34 lab=RSTB}
C {lab_pin.sym} 20 1790 0 1 {name=l35 lab=CU}
C {lab_pin.sym} 20 1760 0 1 {name=l36 lab=VSS}
T {MNU5 2/0.15: slave: QBU = not(RSTB.(REF.MU + QU)). The REF edge pulls QBU} 110 1720 0 0 0.15 0.15 {}
T {low through three NMOS in series (MN5-7), each W 2 so} 110 1732 0 0 0.15 0.15 {}
T {the stack moves QB's ~20 fF in about an inverter delay;} 110 1744 0 0 0.15 0.15 {}
T {RSTB on top cuts the stack first on a reset} 110 1756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNU6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 1 {name=l37 lab=CU}
C {lab_pin.sym} -20 1980 0 0 {name=l38 lab=REF}
C {lab_pin.sym} 20 2010 0 1 {name=l39 lab=EU}
C {lab_pin.sym} 20 1980 0 1 {name=l40 lab=VSS}
T {MNU6 2/0.15: REF device of the set stack, W 2 as MNU5} 110 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNU7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l41 lab=EU}
C {lab_pin.sym} -20 2200 0 0 {name=l42 lab=MU}
C {lab_pin.sym} 20 2230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l44 lab=VSS}
T {MNU7 2/0.15: armed flag MU in the set stack, W 2 as MNU5} 110 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MNU8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2390 0 1 {name=l45 lab=CU}
C {lab_pin.sym} -20 2420 0 0 {name=l46 lab=QU}
C {lab_pin.sym} 20 2450 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2420 0 1 {name=l48 lab=VSS}
T {MNU8 0.5/0.15: holds QBU low while QU = 1 (static, no dynamic node);} 110 2380 0 0 0.15 0.15 {}
T {small: only loads QB} 110 2392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPU5 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2610 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 2670 0 1 {name=l51 lab=QBU}
C {lab_pin.sym} 20 2640 0 1 {name=l52 lab=VDD}
T {MPU5 2.5/0.15: reset pull-up of QBU: the last stage of the reset loop; its W} 110 2600 0 0 0.15 0.15 {}
T {trims the minimum pulse: 2.5 centres it in 150-300 ps} 110 2612 0 0 0.15 0.15 {}
T {between the ss and ff corners} 110 2624 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MPU6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2830 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 2860 0 0 {name=l54 lab=QU}
C {lab_pin.sym} 20 2890 0 1 {name=l55 lab=FU}
C {lab_pin.sym} 20 2860 0 1 {name=l56 lab=VDD}
T {MPU6 0.5/0.15: holds QBU high while QU = 0 (static); small} 110 2820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=MPU7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3050 0 1 {name=l57 lab=FU}
C {lab_pin.sym} -20 3080 0 0 {name=l58 lab=REF}
C {lab_pin.sym} 20 3110 0 1 {name=l59 lab=QBU}
C {lab_pin.sym} 20 3080 0 1 {name=l60 lab=VDD}
T {MPU7 0.5/0.15: hold path while REF is low; small} 110 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPU8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3270 0 1 {name=l61 lab=FU}
C {lab_pin.sym} -20 3300 0 0 {name=l62 lab=MU}
C {lab_pin.sym} 20 3330 0 1 {name=l63 lab=QBU}
C {lab_pin.sym} 20 3300 0 1 {name=l64 lab=VDD}
T {MPU8 0.5/0.15: hold path while not armed; small} 110 3260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MNU9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3490 0 1 {name=l65 lab=QU}
C {lab_pin.sym} -20 3520 0 0 {name=l66 lab=QBU}
C {lab_pin.sym} 20 3550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 3520 0 1 {name=l68 lab=VSS}
T {MNU9 1/0.15: inverter QBU to QU: drives the reset NAND (3 um)} 110 3480 0 0 0.15 0.15 {}
T {and the two hold gates} 110 3492 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3740 0 0 {name=MPU9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3710 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 3740 0 0 {name=l70 lab=QBU}
C {lab_pin.sym} 20 3770 0 1 {name=l71 lab=QU}
C {lab_pin.sym} 20 3740 0 1 {name=l72 lab=VDD}
T {MPU9 2/0.15: its PMOS, 2x for equal edges} 110 3700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3960 0 0 {name=MNU10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3930 0 1 {name=l73 lab=QBU}
C {lab_pin.sym} -20 3960 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 3990 0 1 {name=l75 lab=TU}
C {lab_pin.sym} 20 3960 0 1 {name=l76 lab=VSS}
T {MNU10 1/0.15: always-on pass gate QBU to TU: stands in for the first} 110 3920 0 0 0.15 0.15 {}
T {inverter of the UPB path, so UP and UPB switch} 110 3932 0 0 0.15 0.15 {}
T {together (QB to UP and QB to UPB both two stages)} 110 3944 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4180 0 0 {name=MPU10 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4150 0 1 {name=l77 lab=QBU}
C {lab_pin.sym} -20 4180 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 20 4210 0 1 {name=l79 lab=TU}
C {lab_pin.sym} 20 4180 0 1 {name=l80 lab=VDD}
T {MPU10 1.5/0.15: its PMOS half, 1.5: passes QBU's rise as fast as GU falls} 110 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4400 0 0 {name=MNU11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4370 0 1 {name=l81 lab=UP}
C {lab_pin.sym} -20 4400 0 0 {name=l82 lab=TU}
C {lab_pin.sym} 20 4430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 4400 0 1 {name=l84 lab=VSS}
T {MNU11 1.5/0.15: output inverter to UP: the pump's steering switch} 110 4360 0 0 0.15 0.15 {}
T {(10 fF estimate) with edges of ~30 ps at tt} 110 4372 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4620 0 0 {name=MPU11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4590 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 4620 0 0 {name=l86 lab=TU}
C {lab_pin.sym} 20 4650 0 1 {name=l87 lab=UP}
C {lab_pin.sym} 20 4620 0 1 {name=l88 lab=VDD}
T {MPU11 3/0.15: its PMOS, 2x} 110 4580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4840 0 0 {name=MNU12 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4810 0 1 {name=l89 lab=GU}
C {lab_pin.sym} -20 4840 0 0 {name=l90 lab=QBU}
C {lab_pin.sym} 20 4870 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 4840 0 1 {name=l92 lab=VSS}
T {MNU12 0.85/0.15: first inverter of the UPB path; NMOS 0.85 slows GU's fall} 110 4800 0 0 0.15 0.15 {}
T {to TU's rise: W 1 had UPB rising 10 ps early, 0.6 18 ps late} 110 4812 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5060 0 0 {name=MPU12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5030 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 5060 0 0 {name=l94 lab=QBU}
C {lab_pin.sym} 20 5090 0 1 {name=l95 lab=GU}
C {lab_pin.sym} 20 5060 0 1 {name=l96 lab=VDD}
T {MPU12 2/0.15: its PMOS} 110 5020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5280 0 0 {name=MNU13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5250 0 1 {name=l97 lab=UPB}
C {lab_pin.sym} -20 5280 0 0 {name=l98 lab=GU}
C {lab_pin.sym} 20 5310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 5280 0 1 {name=l100 lab=VSS}
T {MNU13 1.5/0.15: output inverter to UPB, equal to the UP one} 110 5240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5500 0 0 {name=MPU13 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5470 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 5500 0 0 {name=l102 lab=GU}
C {lab_pin.sym} 20 5530 0 1 {name=l103 lab=UPB}
C {lab_pin.sym} 20 5500 0 1 {name=l104 lab=VDD}
T {MPU13 3/0.15: its PMOS} 110 5460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5720 0 0 {name=MNU14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5690 0 1 {name=l105 lab=UPB}
C {lab_pin.sym} -20 5720 0 0 {name=l106 lab=UP}
C {lab_pin.sym} 20 5750 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 5720 0 1 {name=l108 lab=VSS}
T {MNU14 0.42/0.15: weak cross-coupled pair UP/UPB: pulls the two crossings} 110 5680 0 0 0.15 0.15 {}
T {together; minimum, so it barely slows the outputs} 110 5692 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5940 0 0 {name=MPU14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5910 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 5940 0 0 {name=l110 lab=UP}
C {lab_pin.sym} 20 5970 0 1 {name=l111 lab=UPB}
C {lab_pin.sym} 20 5940 0 1 {name=l112 lab=VDD}
T {MPU14 0.42/0.15: its PMOS, minimum} 110 5900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6160 0 0 {name=MNU15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6130 0 1 {name=l113 lab=UP}
C {lab_pin.sym} -20 6160 0 0 {name=l114 lab=UPB}
C {lab_pin.sym} 20 6190 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 6160 0 1 {name=l116 lab=VSS}
T {MNU15 0.42/0.15: the other inverter of the pair, minimum} 110 6120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6380 0 0 {name=MPU15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6350 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -20 6380 0 0 {name=l118 lab=UPB}
C {lab_pin.sym} 20 6410 0 1 {name=l119 lab=UP}
C {lab_pin.sym} 20 6380 0 1 {name=l120 lab=VDD}
T {MPU15 0.42/0.15: its PMOS, minimum} 110 6340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l121 lab=MD}
C {lab_pin.sym} 980 0 0 0 {name=l122 lab=RST}
C {lab_pin.sym} 1020 30 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l124 lab=VSS}
T {MND1 1/0.15: master AOI21: MD = not(RST + FB.MBD), the armed flag;} 1110 -40 0 0 0.15 0.15 {}
T {reset pull-down, W 1 so MD falls with RSTB:} 1110 -28 0 0 0.15 0.15 {}
T {later, the slave's reset fights its set stack and the pulse grows} 1110 -16 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MND2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 190 0 1 {name=l125 lab=MD}
C {lab_pin.sym} 980 220 0 0 {name=l126 lab=FB}
C {lab_pin.sym} 1020 250 0 1 {name=l127 lab=AD}
C {lab_pin.sym} 1020 220 0 1 {name=l128 lab=VSS}
T {MND2 0.5/0.15: hold stack with MND3: keeps MD low after a reset while FB} 1110 180 0 0 0.15 0.15 {}
T {is high (no re-arm before it falls); off the timing path} 1110 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MND3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 410 0 1 {name=l129 lab=AD}
C {lab_pin.sym} 980 440 0 0 {name=l130 lab=MBD}
C {lab_pin.sym} 1020 470 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l132 lab=VSS}
T {MND3 0.5/0.15: hold stack, lower device} 1110 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 630 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 980 660 0 0 {name=l134 lab=RST}
C {lab_pin.sym} 1020 690 0 1 {name=l135 lab=BD}
C {lab_pin.sym} 1020 660 0 1 {name=l136 lab=VDD}
T {MPD1 1/0.15: master pull-up in series with the reset: RST wins} 1110 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 880 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 850 0 1 {name=l137 lab=BD}
C {lab_pin.sym} 980 880 0 0 {name=l138 lab=FB}
C {lab_pin.sym} 1020 910 0 1 {name=l139 lab=MD}
C {lab_pin.sym} 1020 880 0 1 {name=l140 lab=VDD}
T {MPD2 1/0.15: re-arms MD = 1 while FB is low (D = 1): a whole half} 1110 840 0 0 0.15 0.15 {}
T {period for it, so small} 1110 852 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1070 0 1 {name=l141 lab=BD}
C {lab_pin.sym} 980 1100 0 0 {name=l142 lab=MBD}
C {lab_pin.sym} 1020 1130 0 1 {name=l143 lab=MD}
C {lab_pin.sym} 1020 1100 0 1 {name=l144 lab=VDD}
T {MPD3 1/0.15: holds MD high while FB is high (static)} 1110 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1320 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1290 0 1 {name=l145 lab=MBD}
C {lab_pin.sym} 980 1320 0 0 {name=l146 lab=MD}
C {lab_pin.sym} 1020 1350 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1020 1320 0 1 {name=l148 lab=VSS}
T {MND4 0.42/0.15: inverter MD to MBD: feedback only, minimum} 1110 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1540 0 0 {name=MPD4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1510 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 980 1540 0 0 {name=l150 lab=MD}
C {lab_pin.sym} 1020 1570 0 1 {name=l151 lab=MBD}
C {lab_pin.sym} 1020 1540 0 1 {name=l152 lab=VDD}
T {MPD4 0.84/0.15: its PMOS, minimum} 1110 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1760 0 0 {name=MND5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1730 0 1 {name=l153 lab=QBD}
C {lab_pin.sym} 980 1760 0 0 {name=l154 lab=RSTB}
C {lab_pin.sym} 1020 1790 0 1 {name=l155 lab=CD}
C {lab_pin.sym} 1020 1760 0 1 {name=l156 lab=VSS}
T {MND5 2/0.15: slave: QBD = not(RSTB.(FB.MD + QD)). The FB edge pulls QBD} 1110 1720 0 0 0.15 0.15 {}
T {low through three NMOS in series (MN5-7), each W 2 so} 1110 1732 0 0 0.15 0.15 {}
T {the stack moves QB's ~20 fF in about an inverter delay;} 1110 1744 0 0 0.15 0.15 {}
T {RSTB on top cuts the stack first on a reset} 1110 1756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1980 0 0 {name=MND6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1950 0 1 {name=l157 lab=CD}
C {lab_pin.sym} 980 1980 0 0 {name=l158 lab=FB}
C {lab_pin.sym} 1020 2010 0 1 {name=l159 lab=ED}
C {lab_pin.sym} 1020 1980 0 1 {name=l160 lab=VSS}
T {MND6 2/0.15: FB device of the set stack, W 2 as MND5} 1110 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MND7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2170 0 1 {name=l161 lab=ED}
C {lab_pin.sym} 980 2200 0 0 {name=l162 lab=MD}
C {lab_pin.sym} 1020 2230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1020 2200 0 1 {name=l164 lab=VSS}
T {MND7 2/0.15: armed flag MD in the set stack, W 2 as MND5} 1110 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2420 0 0 {name=MND8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2390 0 1 {name=l165 lab=CD}
C {lab_pin.sym} 980 2420 0 0 {name=l166 lab=QD}
C {lab_pin.sym} 1020 2450 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1020 2420 0 1 {name=l168 lab=VSS}
T {MND8 0.5/0.15: holds QBD low while QD = 1 (static, no dynamic node);} 1110 2380 0 0 0.15 0.15 {}
T {small: only loads QB} 1110 2392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2640 0 0 {name=MPD5 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2610 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 980 2640 0 0 {name=l170 lab=RSTB}
C {lab_pin.sym} 1020 2670 0 1 {name=l171 lab=QBD}
C {lab_pin.sym} 1020 2640 0 1 {name=l172 lab=VDD}
T {MPD5 2.5/0.15: reset pull-up of QBD: the last stage of the reset loop; its W} 1110 2600 0 0 0.15 0.15 {}
T {trims the minimum pulse: 2.5 centres it in 150-300 ps} 1110 2612 0 0 0.15 0.15 {}
T {between the ss and ff corners} 1110 2624 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2860 0 0 {name=MPD6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2830 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 980 2860 0 0 {name=l174 lab=QD}
C {lab_pin.sym} 1020 2890 0 1 {name=l175 lab=FD}
C {lab_pin.sym} 1020 2860 0 1 {name=l176 lab=VDD}
T {MPD6 0.5/0.15: holds QBD high while QD = 0 (static); small} 1110 2820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3080 0 0 {name=MPD7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3050 0 1 {name=l177 lab=FD}
C {lab_pin.sym} 980 3080 0 0 {name=l178 lab=FB}
C {lab_pin.sym} 1020 3110 0 1 {name=l179 lab=QBD}
C {lab_pin.sym} 1020 3080 0 1 {name=l180 lab=VDD}
T {MPD7 0.5/0.15: hold path while FB is low; small} 1110 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3300 0 0 {name=MPD8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3270 0 1 {name=l181 lab=FD}
C {lab_pin.sym} 980 3300 0 0 {name=l182 lab=MD}
C {lab_pin.sym} 1020 3330 0 1 {name=l183 lab=QBD}
C {lab_pin.sym} 1020 3300 0 1 {name=l184 lab=VDD}
T {MPD8 0.5/0.15: hold path while not armed; small} 1110 3260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3520 0 0 {name=MND9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3490 0 1 {name=l185 lab=QD}
C {lab_pin.sym} 980 3520 0 0 {name=l186 lab=QBD}
C {lab_pin.sym} 1020 3550 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1020 3520 0 1 {name=l188 lab=VSS}
T {MND9 1/0.15: inverter QBD to QD: drives the reset NAND (3 um)} 1110 3480 0 0 0.15 0.15 {}
T {and the two hold gates} 1110 3492 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3740 0 0 {name=MPD9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3710 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 980 3740 0 0 {name=l190 lab=QBD}
C {lab_pin.sym} 1020 3770 0 1 {name=l191 lab=QD}
C {lab_pin.sym} 1020 3740 0 1 {name=l192 lab=VDD}
T {MPD9 2/0.15: its PMOS, 2x for equal edges} 1110 3700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3960 0 0 {name=MND10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3930 0 1 {name=l193 lab=QBD}
C {lab_pin.sym} 980 3960 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 1020 3990 0 1 {name=l195 lab=TD}
C {lab_pin.sym} 1020 3960 0 1 {name=l196 lab=VSS}
T {MND10 1/0.15: always-on pass gate QBD to TD: stands in for the first} 1110 3920 0 0 0.15 0.15 {}
T {inverter of the DNB path, so DN and DNB switch} 1110 3932 0 0 0.15 0.15 {}
T {together (QB to UP and QB to UPB both two stages)} 1110 3944 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4180 0 0 {name=MPD10 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 4150 0 1 {name=l197 lab=QBD}
C {lab_pin.sym} 980 4180 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1020 4210 0 1 {name=l199 lab=TD}
C {lab_pin.sym} 1020 4180 0 1 {name=l200 lab=VDD}
T {MPD10 1.5/0.15: its PMOS half, 1.5: passes QBD's rise as fast as GD falls} 1110 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4400 0 0 {name=MND11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 4370 0 1 {name=l201 lab=DN}
C {lab_pin.sym} 980 4400 0 0 {name=l202 lab=TD}
C {lab_pin.sym} 1020 4430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1020 4400 0 1 {name=l204 lab=VSS}
T {MND11 1.5/0.15: output inverter to DN: the pump's steering switch} 1110 4360 0 0 0.15 0.15 {}
T {(10 fF estimate) with edges of ~30 ps at tt} 1110 4372 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4620 0 0 {name=MPD11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 4590 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 980 4620 0 0 {name=l206 lab=TD}
C {lab_pin.sym} 1020 4650 0 1 {name=l207 lab=DN}
C {lab_pin.sym} 1020 4620 0 1 {name=l208 lab=VDD}
T {MPD11 3/0.15: its PMOS, 2x} 1110 4580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4840 0 0 {name=MND12 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 4810 0 1 {name=l209 lab=GD}
C {lab_pin.sym} 980 4840 0 0 {name=l210 lab=QBD}
C {lab_pin.sym} 1020 4870 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1020 4840 0 1 {name=l212 lab=VSS}
T {MND12 0.85/0.15: first inverter of the DNB path; NMOS 0.85 slows GD's fall} 1110 4800 0 0 0.15 0.15 {}
T {to TD's rise: W 1 had DNB rising 10 ps early, 0.6 18 ps late} 1110 4812 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5060 0 0 {name=MPD12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 5030 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 980 5060 0 0 {name=l214 lab=QBD}
C {lab_pin.sym} 1020 5090 0 1 {name=l215 lab=GD}
C {lab_pin.sym} 1020 5060 0 1 {name=l216 lab=VDD}
T {MPD12 2/0.15: its PMOS} 1110 5020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5280 0 0 {name=MND13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 5250 0 1 {name=l217 lab=DNB}
C {lab_pin.sym} 980 5280 0 0 {name=l218 lab=GD}
C {lab_pin.sym} 1020 5310 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1020 5280 0 1 {name=l220 lab=VSS}
T {MND13 1.5/0.15: output inverter to DNB, equal to the DN one} 1110 5240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5500 0 0 {name=MPD13 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 5470 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 980 5500 0 0 {name=l222 lab=GD}
C {lab_pin.sym} 1020 5530 0 1 {name=l223 lab=DNB}
C {lab_pin.sym} 1020 5500 0 1 {name=l224 lab=VDD}
T {MPD13 3/0.15: its PMOS} 1110 5460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5720 0 0 {name=MND14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 5690 0 1 {name=l225 lab=DNB}
C {lab_pin.sym} 980 5720 0 0 {name=l226 lab=DN}
C {lab_pin.sym} 1020 5750 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1020 5720 0 1 {name=l228 lab=VSS}
T {MND14 0.42/0.15: weak cross-coupled pair DN/DNB: pulls the two crossings} 1110 5680 0 0 0.15 0.15 {}
T {together; minimum, so it barely slows the outputs} 1110 5692 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5940 0 0 {name=MPD14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 5910 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 980 5940 0 0 {name=l230 lab=DN}
C {lab_pin.sym} 1020 5970 0 1 {name=l231 lab=DNB}
C {lab_pin.sym} 1020 5940 0 1 {name=l232 lab=VDD}
T {MPD14 0.42/0.15: its PMOS, minimum} 1110 5900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 6160 0 0 {name=MND15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 6130 0 1 {name=l233 lab=DN}
C {lab_pin.sym} 980 6160 0 0 {name=l234 lab=DNB}
C {lab_pin.sym} 1020 6190 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1020 6160 0 1 {name=l236 lab=VSS}
T {MND15 0.42/0.15: the other inverter of the pair, minimum} 1110 6120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6380 0 0 {name=MPD15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 6350 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 980 6380 0 0 {name=l238 lab=DNB}
C {lab_pin.sym} 1020 6410 0 1 {name=l239 lab=DN}
C {lab_pin.sym} 1020 6380 0 1 {name=l240 lab=VDD}
T {MPD15 0.42/0.15: its PMOS, minimum} 1110 6340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNR1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l241 lab=N0}
C {lab_pin.sym} 1980 0 0 0 {name=l242 lab=QU}
C {lab_pin.sym} 2020 30 0 1 {name=l243 lab=HR}
C {lab_pin.sym} 2020 0 0 1 {name=l244 lab=VSS}
T {MNR1 2/0.15: reset NAND: N0 = not(QU.QD), low once both are set;} 2110 -40 0 0 0.15 0.15 {}
T {W 2 for the two in series} 2110 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=MNR2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 190 0 1 {name=l245 lab=HR}
C {lab_pin.sym} 1980 220 0 0 {name=l246 lab=QD}
C {lab_pin.sym} 2020 250 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l248 lab=VSS}
T {MNR2 2/0.15: lower device of the NAND stack, W 2} 2110 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 410 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1980 440 0 0 {name=l250 lab=QU}
C {lab_pin.sym} 2020 470 0 1 {name=l251 lab=N0}
C {lab_pin.sym} 2020 440 0 1 {name=l252 lab=VDD}
T {MPR1 1/0.15: NAND pull-up: N0's rise ends the reset, off the} 2110 400 0 0 0.15 0.15 {}
T {pulse's timing: small} 2110 412 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 660 0 0 {name=MPR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 630 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 1980 660 0 0 {name=l254 lab=QD}
C {lab_pin.sym} 2020 690 0 1 {name=l255 lab=N0}
C {lab_pin.sym} 2020 660 0 1 {name=l256 lab=VDD}
T {MPR2 1/0.15: NAND pull-up, small} 2110 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MNR3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 850 0 1 {name=l257 lab=RST}
C {lab_pin.sym} 1980 880 0 0 {name=l258 lab=N0}
C {lab_pin.sym} 2020 910 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2020 880 0 1 {name=l260 lab=VSS}
T {MNR3 1/0.15: RST = not N0 (the AND): resets both masters and drives} 2110 840 0 0 0.15 0.15 {}
T {RSTB; no delay line: see the header} 2110 852 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MPR3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1070 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1980 1100 0 0 {name=l262 lab=N0}
C {lab_pin.sym} 2020 1130 0 1 {name=l263 lab=RST}
C {lab_pin.sym} 2020 1100 0 1 {name=l264 lab=VDD}
T {MPR3 3/0.15: its PMOS, 3: RST's rise into ~9 um of gate is on} 2110 1060 0 0 0.15 0.15 {}
T {the pulse's path} 2110 1072 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1320 0 0 {name=MNR4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1290 0 1 {name=l265 lab=RSTB}
C {lab_pin.sym} 1980 1320 0 0 {name=l266 lab=RST}
C {lab_pin.sym} 2020 1350 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2020 1320 0 1 {name=l268 lab=VSS}
T {MNR4 2/0.15: RSTB = not RST: resets both slaves (9 um of gate);} 2110 1280 0 0 0.15 0.15 {}
T {its fall is on the pulse's path} 2110 1292 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MPR4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1510 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1980 1540 0 0 {name=l270 lab=RST}
C {lab_pin.sym} 2020 1570 0 1 {name=l271 lab=RSTB}
C {lab_pin.sym} 2020 1540 0 1 {name=l272 lab=VDD}
T {MPR4 4/0.15: its PMOS} 2110 1500 0 0 0.15 0.15 {}
