v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 (Yuan-Svensson flip-flop, its stage-3 output Q fed back as D), CK2 = not Q} -440 -330 0 0 0.2 0.2 {}
T {Toggles on each rising CK: stage 1 (p-latch) X = not Q while CK is low; stage 2 (precharged n-stage) Y = not X} -440 -318 0 0 0.15 0.15 {}
T {while CK is high, else high; stage 3 Q = not Y while CK is high, else held. Q drives stage 1 and the output inverter.} -440 -306 0 0 0.15 0.15 {}
T {Reset, asynchronous: RSTB low pulls Q high through MP11 and opens stage 3's pull-down (MN10): CK2 = 0, static,} -440 -294 0 0 0.15 0.15 {}
T {with or without CK. After RSTB rises, the first rising CK makes CK2 rise. Every device L = 0.15 (speed).} -440 -282 0 0 0.15 0.15 {}
T {Clock load on CK: MP2 + MP4 + MN6 + MN8 = 4.0 um of gate (the ring's tap buffer drives it).} -440 -270 0 0 0.15 0.15 {}
C {ipin.sym} -400 -230 0 0 {name=p1 lab=CK}
C {opin.sym} -400 -200 0 0 {name=p2 lab=CK2}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=RSTB}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -110 0 0 {name=p5 lab=VSS}
T {Stage 1: p-latch, transparent while CK is low: X = not Q} -40 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -48 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -78 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -18 0 1 {name=l2 lab=A1}
C {lab_pin.sym} 20 -48 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -48 0 0 {name=l4 lab=Q}
T {MP1 1/0.15: series pair with MP2 pulls X up in} 75 -82 0 0 0.15 0.15 {}
T {half a CK period; 1 um each keeps Q's load and} 75 -71 0 0 0.15 0.15 {}
T {CK's load small} 75 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -48 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -78 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 440 -18 0 1 {name=l6 lab=X}
C {lab_pin.sym} 440 -48 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 400 -48 0 0 {name=l8 lab=CK}
T {MP2 1/0.15: clocked; off while CK is high so X} 495 -82 0 0 0.15 0.15 {}
T {holds} 495 -71 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -48 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -78 0 1 {name=l9 lab=X}
C {lab_pin.sym} 860 -18 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 -48 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -48 0 0 {name=l12 lab=Q}
T {MN3 0.5/0.15: weak on purpose: when Q rises in} 915 -82 0 0 0.15 0.15 {}
T {the high phase it must not pull X down before Y} 915 -71 0 0 0.15 0.15 {}
T {has fallen} 915 -60 0 0 0.15 0.15 {}
T {Stage 2: precharged n-stage: Y = 1 while CK is low, Y = not X while CK is high} -40 102 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 174 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 144 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 204 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 174 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 174 0 0 {name=l16 lab=CK}
T {MP4 1/0.15: precharge of Y within the low half} 75 140 0 0 0.15 0.15 {}
T {period} 75 151 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 174 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 144 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 440 204 0 1 {name=l18 lab=B2}
C {lab_pin.sym} 440 174 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 400 174 0 0 {name=l20 lab=X}
T {MN5 1/0.15: evaluate: discharges Y and MP7's} 495 140 0 0 0.15 0.15 {}
T {gate early in the high phase} 495 151 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 174 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 144 0 1 {name=l21 lab=B2}
C {lab_pin.sym} 860 204 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 860 174 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 174 0 0 {name=l24 lab=CK}
T {MN6 1/0.15: clocked foot, equal to MN5} 915 140 0 0 0.15 0.15 {}
T {Stage 3: Q = not Y while CK is high, held while CK is low; reset devices MN10, MP11} -40 324 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 396 0 0 {name=MP7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 366 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 426 0 1 {name=l26 lab=Q}
C {lab_pin.sym} 20 396 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 396 0 0 {name=l28 lab=Y}
T {MP7 1.5/0.15: raises Q (stage-1 gates + output} 75 362 0 0 0.15 0.15 {}
T {inverter, ~5 fF) within the high phase} 75 373 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 396 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 366 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 440 426 0 1 {name=l30 lab=B3}
C {lab_pin.sym} 440 396 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 400 396 0 0 {name=l32 lab=CK}
T {MN8 1/0.15: clocked, next to Q: node B3 is kept} 495 362 0 0 0.15 0.15 {}
T {low by MN9 while Y is high, so no charge sharing} 495 373 0 0 0.15 0.15 {}
T {on Q} 495 384 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 396 0 0 {name=MN9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 366 0 1 {name=l33 lab=B3}
C {lab_pin.sym} 860 426 0 1 {name=l34 lab=B4}
C {lab_pin.sym} 860 396 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 396 0 0 {name=l36 lab=Y}
T {MN9 1.5/0.15: 3-high stack with MN8, MN10: wider} 915 362 0 0 0.15 0.15 {}
T {than MN8 to keep Q's fall fast} 915 373 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 526 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 496 0 1 {name=l37 lab=B4}
C {lab_pin.sym} 20 556 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 20 526 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -20 526 0 0 {name=l40 lab=RSTB}
T {MN10 2/0.15: reset: opens the pull-down while} 75 492 0 0 0.15 0.15 {}
T {RSTB is low; widest of the stack, at the rail} 75 503 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 526 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 496 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 440 556 0 1 {name=l42 lab=Q}
C {lab_pin.sym} 440 526 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 400 526 0 0 {name=l44 lab=RSTB}
T {MP11 0.42/0.15: reset: holds Q high while RSTB} 495 492 0 0 0.15 0.15 {}
T {is low; minimum width, only Q's load} 495 503 0 0 0.15 0.15 {}
T {Output inverter: CK2 = not Q, drives divc's clock input (its inverter 1/2 um) and wire} -40 676 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 748 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 718 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 778 0 1 {name=l46 lab=CK2}
C {lab_pin.sym} 20 748 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 748 0 0 {name=l48 lab=Q}
T {MP12 2/0.15: 2:1 to MN13 for equal edges; ~10 ps} 75 714 0 0 0.15 0.15 {}
T {edge into divc} 75 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 748 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 718 0 1 {name=l49 lab=CK2}
C {lab_pin.sym} 440 778 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 440 748 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 400 748 0 0 {name=l52 lab=Q}
T {MN13 1/0.15: falling CK2 is divc's idle edge} 495 714 0 0 0.15 0.15 {}
