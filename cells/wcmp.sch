v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wcmp: two window comparators on VINT, each a weak-inversion NMOS pair with a PMOS mirror, a PMOS gain stage and two inverters.} -40 -560 0 0 0.3 0.3 {}
T {CMP_HI = 1 above VH, released at VH - h; CMP_LO = 1 below VL, released at VL + h (h from the switched current MH, 40 to 80 mV).} -40 -520 0 0 0.3 0.3 {}
T {All currents from IREF (nfet W=1 L=2 per 2.5 uA); VINT, VL, VH load gates only.} -40 -480 0 0 0.3 0.3 {}
C {ipin.sym} -20 -400 0 0 {name=p1 lab=VINT}
C {ipin.sym} -20 -370 0 0 {name=p2 lab=VL}
C {ipin.sym} -20 -340 0 0 {name=p3 lab=VH}
C {opin.sym} 120 -310 0 0 {name=p4 lab=CMP_HI}
C {opin.sym} 120 -280 0 0 {name=p5 lab=CMP_LO}
C {ipin.sym} -20 -250 0 0 {name=p6 lab=IREF}
C {iopin.sym} -20 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -20 -190 0 0 {name=p8 lab=VSS}
T {Shared bias} 0 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {team mirror of IREF, W=1 L=2 for 2.5 uA (gives 2.1 uA at tt: narrow-width effect)} 90 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPB L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {PMOS diode for the 2.5 uA; L=2 matches MPB2} 90 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPB2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {copies 2.5 uA into the wide diode MNB} 90 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNB L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 20 510 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {wide diode, moderate inversion (Vdsat 0.05 V): tails copy it down to Vds ~0.1 V,} 90 440 0 0 0.15 0.15 {}
T {so the VL pair tail (source ~0.15 V at the VL trip) stays saturated} 90 454 0 0 0.15 0.15 {}
T {IREF watch (bias PD)} 0 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MKP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=l17 lab=K}
C {lab_pin.sym} 20 770 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=IREF}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {weak pull-up, gate on IREF: at IREF ~0.75 V (Vsg ~1.05 V, |Vt| ~1 V) it passes ~0.1 uA,} 90 760 0 0 0.15 0.15 {}
T {far below what MKN sinks, so K ~5 mV while bias runs; K = VDD once IREF is at VSS} 90 774 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MKN L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=K}
C {lab_pin.sym} 20 990 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 20 960 0 1 {name=l24 lab=VSS}
T {team mirror unit on IREF (gate only); holds K at VSS against MKP} 90 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MKIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=KB}
C {lab_pin.sym} 20 1090 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l27 lab=K}
C {lab_pin.sym} 20 1120 0 1 {name=l28 lab=VDD}
T {inverter K -> KB, minimum: K swings rail to rail, no static current} 90 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MKIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 1 {name=l29 lab=KB}
C {lab_pin.sym} 20 1310 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -20 1280 0 0 {name=l31 lab=K}
C {lab_pin.sym} 20 1280 0 1 {name=l32 lab=VSS}
T {inverter K -> KB} 90 1240 0 0 0.15 0.15 {}
T {CMP_HI: VH on M1 (diode side), VINT on M2; 1 while VINT > VH} 700 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M3HI L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 30 0 1 {name=l33 lab=A_HI}
C {lab_pin.sym} 720 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=A_HI}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=VDD}
T {mirror load: W/L=40 for a low Vsg, so a pair at VH keeps Vds ~0.13 V at ff (PMOS |Vt| ~1 V cold);} 790 -40 0 0 0.15 0.15 {}
T {L=1 and 40 um2: mirror mismatch sets the hysteresis spread (sigma ~2 mV); nf=4 for drain C} 790 -26 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M4HI L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=B_HI}
C {lab_pin.sym} 1420 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=A_HI}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=VDD}
T {mirror output, equal to M3: at the trip A = B, so no systematic offset} 1490 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M1HI L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=A_HI}
C {lab_pin.sym} 720 190 0 1 {name=l42 lab=S_HI}
C {lab_pin.sym} 680 160 0 0 {name=l43 lab=VH}
C {lab_pin.sym} 720 160 0 1 {name=l44 lab=VSS}
T {input pair in weak inversion (gm/Id 22 at the full tail, more at the trip): h = nUt.ln((1+x)/(1-x)), a current ratio,} 790 120 0 0 0.15 0.15 {}
T {so h is PTAT, not set by Vt or mobility; WL = 10 um2: offset sigma ~2 mV} 790 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M2HI L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 130 0 1 {name=l45 lab=B_HI}
C {lab_pin.sym} 1420 190 0 1 {name=l46 lab=S_HI}
C {lab_pin.sym} 1380 160 0 0 {name=l47 lab=VINT}
C {lab_pin.sym} 1420 160 0 1 {name=l48 lab=VSS}
T {equal to M1; nf=2 halves the drain C on node B (delay)} 1490 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MTHI L=1 W=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 290 0 1 {name=l49 lab=S_HI}
C {lab_pin.sym} 720 350 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 680 320 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 720 320 0 1 {name=l52 lab=VSS}
T {tail: 4 units of MNB (8.4 uA at tt), ratio-matched to MH} 790 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MHHI L=1 W=17.6 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 450 0 1 {name=l53 lab=H_HI}
C {lab_pin.sym} 1420 510 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1380 480 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 1420 480 0 1 {name=l56 lab=VSS}
T {hysteresis current: 2 units of W=17.6 against the tail 4 x W=16 (x = 0.55);} 1490 440 0 0 0.15 0.15 {}
T {W centres h in 40..80 mV from ff to ss (bench wcmp, schematic: 48.6 mV ff, 56.7 tt, 71.3 ss)} 1490 454 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MSHI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 1 {name=l57 lab=B_HI}
C {lab_pin.sym} 1420 350 0 1 {name=l58 lab=H_HI}
C {lab_pin.sym} 1380 320 0 0 {name=l59 lab=CMP_HI}
C {lab_pin.sym} 1420 320 0 1 {name=l60 lab=VSS}
T {switch: sinks MH from node B while the output is 1,} 1490 280 0 0 0.15 0.15 {}
T {which holds B low until the input passes back by h} 1490 294 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M5HI L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 1 {name=l61 lab=C_HI}
C {lab_pin.sym} 2120 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l63 lab=B_HI}
C {lab_pin.sym} 2120 0 0 1 {name=l64 lab=VDD}
T {second stage, small for a light node B (delay): at A = B it carries about M6 current, so it} 2190 -40 0 0 0.15 0.15 {}
T {switches at balance; off while B is high (no static current with the output 0)} 2190 -26 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M6HI L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 130 0 1 {name=l65 lab=C_HI}
C {lab_pin.sym} 2120 190 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2080 160 0 0 {name=l67 lab=IREF}
C {lab_pin.sym} 2120 160 0 1 {name=l68 lab=VSS}
T {pull-down of stage 2, half a team unit (~1 uA): little static current, fast enough into inverter 1} 2190 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MI1PHI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 350 0 1 {name=l69 lab=D_HI}
C {lab_pin.sym} 2120 290 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l71 lab=C_HI}
C {lab_pin.sym} 2120 320 0 1 {name=l72 lab=VDD}
T {inverter 1: squares the stage-2 edge} 2190 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MI1NHI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=l73 lab=D_HI}
C {lab_pin.sym} 2120 510 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2080 480 0 0 {name=l75 lab=C_HI}
C {lab_pin.sym} 2120 480 0 1 {name=l76 lab=VSS}
T {P/N 2:1 for a mid-rail threshold} 2190 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MI2PHI L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 670 0 1 {name=l77 lab=CMP_HI}
C {lab_pin.sym} 2120 610 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l79 lab=D_HI}
C {lab_pin.sym} 2120 640 0 1 {name=l80 lab=VDD}
T {output inverter, full swing, into the ctrl logic and its wire} 2190 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MI2NHI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l81 lab=CMP_HI}
C {lab_pin.sym} 2120 830 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l83 lab=D_HI}
C {lab_pin.sym} 2120 800 0 1 {name=l84 lab=VSS}
T {twice inverter 1: one fanout-2 step} 2190 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MBUHI L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 670 0 1 {name=l85 lab=B_HI}
C {lab_pin.sym} 1420 610 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1380 640 0 0 {name=l87 lab=KB}
C {lab_pin.sym} 1420 640 0 1 {name=l88 lab=VDD}
T {bias PD: pulls B high so M5 is off; off (pA) while bias runs} 1490 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MCDHI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=C_HI}
C {lab_pin.sym} 1420 830 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l91 lab=K}
C {lab_pin.sym} 1420 800 0 1 {name=l92 lab=VSS}
T {bias PD: pulls C low, so the output is 0 and no inverter sits mid-rail} 1490 760 0 0 0.15 0.15 {}
T {CMP_LO: VINT on M1 (diode side), VL on M2; 1 while VINT < VL} 700 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=M3LO L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1330 0 1 {name=l93 lab=A_LO}
C {lab_pin.sym} 720 1270 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 680 1300 0 0 {name=l95 lab=A_LO}
C {lab_pin.sym} 720 1300 0 1 {name=l96 lab=VDD}
T {mirror load: W/L=40 for a low Vsg, so a pair at VH keeps Vds ~0.13 V at ff (PMOS |Vt| ~1 V cold);} 790 1260 0 0 0.15 0.15 {}
T {L=1 and 40 um2: mirror mismatch sets the hysteresis spread (sigma ~2 mV); nf=4 for drain C} 790 1274 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=M4LO L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1330 0 1 {name=l97 lab=B_LO}
C {lab_pin.sym} 1420 1270 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l99 lab=A_LO}
C {lab_pin.sym} 1420 1300 0 1 {name=l100 lab=VDD}
T {mirror output, equal to M3: at the trip A = B, so no systematic offset} 1490 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1460 0 0 {name=M1LO L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1430 0 1 {name=l101 lab=A_LO}
C {lab_pin.sym} 720 1490 0 1 {name=l102 lab=S_LO}
C {lab_pin.sym} 680 1460 0 0 {name=l103 lab=VINT}
C {lab_pin.sym} 720 1460 0 1 {name=l104 lab=VSS}
T {input pair in weak inversion (gm/Id 22 at the full tail, more at the trip): h = nUt.ln((1+x)/(1-x)), a current ratio,} 790 1420 0 0 0.15 0.15 {}
T {so h is PTAT, not set by Vt or mobility; WL = 10 um2: offset sigma ~2 mV} 790 1434 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1460 0 0 {name=M2LO L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1430 0 1 {name=l105 lab=B_LO}
C {lab_pin.sym} 1420 1490 0 1 {name=l106 lab=S_LO}
C {lab_pin.sym} 1380 1460 0 0 {name=l107 lab=VL}
C {lab_pin.sym} 1420 1460 0 1 {name=l108 lab=VSS}
T {equal to M1; nf=2 halves the drain C on node B (delay)} 1490 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1620 0 0 {name=MTLO L=1 W=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1590 0 1 {name=l109 lab=S_LO}
C {lab_pin.sym} 720 1650 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 680 1620 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 720 1620 0 1 {name=l112 lab=VSS}
T {tail: 4 units of MNB (8.4 uA at tt), ratio-matched to MH} 790 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1780 0 0 {name=MHLO L=1 W=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1750 0 1 {name=l113 lab=H_LO}
C {lab_pin.sym} 1420 1810 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1380 1780 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 1420 1780 0 1 {name=l116 lab=VSS}
T {hysteresis current: 2 units of W=16 against the tail 4 x W=16 (x = 0.50);} 1490 1740 0 0 0.15 0.15 {}
T {W centres h in 40..80 mV from ff to ss (bench wcmp, schematic: 48.7 mV ff, 56.4 tt, 69.9 ss)} 1490 1754 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1620 0 0 {name=MSLO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1590 0 1 {name=l117 lab=B_LO}
C {lab_pin.sym} 1420 1650 0 1 {name=l118 lab=H_LO}
C {lab_pin.sym} 1380 1620 0 0 {name=l119 lab=CMP_LO}
C {lab_pin.sym} 1420 1620 0 1 {name=l120 lab=VSS}
T {switch: sinks MH from node B while the output is 1,} 1490 1580 0 0 0.15 0.15 {}
T {which holds B low until the input passes back by h} 1490 1594 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M5LO L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1330 0 1 {name=l121 lab=C_LO}
C {lab_pin.sym} 2120 1270 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2080 1300 0 0 {name=l123 lab=B_LO}
C {lab_pin.sym} 2120 1300 0 1 {name=l124 lab=VDD}
T {second stage, small for a light node B (delay): at A = B it carries about M6 current, so it} 2190 1260 0 0 0.15 0.15 {}
T {switches at balance; off while B is high (no static current with the output 0)} 2190 1274 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1460 0 0 {name=M6LO L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1430 0 1 {name=l125 lab=C_LO}
C {lab_pin.sym} 2120 1490 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2080 1460 0 0 {name=l127 lab=IREF}
C {lab_pin.sym} 2120 1460 0 1 {name=l128 lab=VSS}
T {pull-down of stage 2, half a team unit (~1 uA): little static current, fast enough into inverter 1} 2190 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1620 0 0 {name=MI1PLO L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1650 0 1 {name=l129 lab=D_LO}
C {lab_pin.sym} 2120 1590 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2080 1620 0 0 {name=l131 lab=C_LO}
C {lab_pin.sym} 2120 1620 0 1 {name=l132 lab=VDD}
T {inverter 1: squares the stage-2 edge} 2190 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1780 0 0 {name=MI1NLO L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1750 0 1 {name=l133 lab=D_LO}
C {lab_pin.sym} 2120 1810 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2080 1780 0 0 {name=l135 lab=C_LO}
C {lab_pin.sym} 2120 1780 0 1 {name=l136 lab=VSS}
T {P/N 2:1 for a mid-rail threshold} 2190 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1940 0 0 {name=MI2PLO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1970 0 1 {name=l137 lab=CMP_LO}
C {lab_pin.sym} 2120 1910 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2080 1940 0 0 {name=l139 lab=D_LO}
C {lab_pin.sym} 2120 1940 0 1 {name=l140 lab=VDD}
T {output inverter, full swing, into the ctrl logic and its wire} 2190 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MI2NLO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2070 0 1 {name=l141 lab=CMP_LO}
C {lab_pin.sym} 2120 2130 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2080 2100 0 0 {name=l143 lab=D_LO}
C {lab_pin.sym} 2120 2100 0 1 {name=l144 lab=VSS}
T {twice inverter 1: one fanout-2 step} 2190 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1940 0 0 {name=MBULO L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1970 0 1 {name=l145 lab=B_LO}
C {lab_pin.sym} 1420 1910 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1380 1940 0 0 {name=l147 lab=KB}
C {lab_pin.sym} 1420 1940 0 1 {name=l148 lab=VDD}
T {bias PD: pulls B high so M5 is off; off (pA) while bias runs} 1490 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MCDLO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 2070 0 1 {name=l149 lab=C_LO}
C {lab_pin.sym} 1420 2130 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1380 2100 0 0 {name=l151 lab=K}
C {lab_pin.sym} 1420 2100 0 1 {name=l152 lab=VSS}
T {bias PD: pulls C low, so the output is 0 and no inverter sits mid-rail} 1490 2060 0 0 0.15 0.15 {}
