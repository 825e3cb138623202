v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier reference (10 uA into the IREF diode) with start-up, power-down and the threshold ladder.} -40 -420 0 0 0.15 0.15 {}
T {Core: MN1 (1 unit) and MN2 (8 units) share NG; R1 takes dVgs = n.kT/q.ln8 ~ 85 mV, so I ~ kT/q/R1 (near weak inversion):} -40 -408 0 0 0.15 0.15 {}
T {the mobility drops out, and hot corners (high R) and cold corners (low R) cancel. MP1:MP2:MP3 = 1:1:1 copy it to the IREF diode.} -40 -396 0 0 0.15 0.15 {}
T {res_high_po: R = 278 + 230.7 L ohm at W = 1.41 (one head of 221 ohm, 325 ohm/sq body, tt).} -40 -384 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PD}
C {opin.sym} -300 -270 0 0 {name=p2 lab=IREF}
C {opin.sym} -300 -240 0 0 {name=p3 lab=VL}
C {opin.sym} -300 -210 0 0 {name=p4 lab=VM}
C {opin.sym} -300 -180 0 0 {name=p5 lab=VH}
C {opin.sym} -300 -150 0 0 {name=p6 lab=VTA}
C {opin.sym} -300 -120 0 0 {name=p7 lab=VTB}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {MP1 16/2: 10 uA to NG; 1:1 with MP2, MP3; L = 2 for} 110 -240 0 0 0.15 0.15 {}
T {matching and output resistance. Vsg is 1.2 V (sky130} 110 -228 0 0 0.15 0.15 {}
T {pfet |Vt| ~ 1 V): W = 16 keeps MN2 at 0.5 V of Vds at} 110 -216 0 0 0.15 0.15 {}
T {every corner, 1.71 V included} 110 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {MP2 16/2: mirror diode, 10 uA} 110 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {MP3 16/2: the copy to the IREF diode; its Vsd (1.04 V)} 110 160 0 0 0.15 0.15 {}
T {near MP1's (1.13 V), so the copy is 1:1 within 0.2%} 110 172 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=VSS}
T {MN1 8/1 x1: core diode; W/L = 8 at 10 uA puts it in} 710 -240 0 0 0.15 0.15 {}
T {moderate inversion near weak (Vgs 0.67 V at tt)} 710 -228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=1 W=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=NR}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
T {MN2 8/1 x8: 8 units of MN1 (common centroid 3x3,} 710 -40 0 0 0.15 0.15 {}
T {MN1 in the middle); K = 8 gives 85 mV on R1 at tt:} 710 -28 0 0 0.15 0.15 {}
T {2 mV of Vt mismatch moves IREF about 2.5%} 710 -16 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=1.41 L=35.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l21 lab=NR}
C {lab_pin.sym} 600 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=VSS}
T {R1 res_high_po 1.41 x 35.67: 8.5 kOhm sets 10.0 uA} 710 160 0 0 0.15 0.15 {}
T {at tt (IREF ~ 1/R1: scale L to move it)} 710 172 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MI L=2 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l24 lab=IREF}
C {lab_pin.sym} 580 400 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} 620 430 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l27 lab=VSS}
T {MI 4 x (1/2): the IREF diode, built of the same W = 1 L = 2 unit that the consumers} 710 360 0 0 0.15 0.15 {}
T {mirror (one unit = 2.5 uA), so the narrow-width effect cancels: a 4/2 diode gave 2.11 uA a unit (wcmp bench, tt)} 710 372 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MSU L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -230 0 1 {name=l28 lab=VH}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 1220 -170 0 1 {name=l30 lab=SX}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 lab=VDD}
T {MSU 1/1 start-up pull-up from VH to SX: with the core off, NG is low} 1310 -240 0 0 0.15 0.15 {}
T {and SX follows VH. Running, VH - NG is 0.53 to 0.73 V against |Vt| ~ 1 V,} 1310 -228 0 0 0.15 0.15 {}
T {so it carries under 1.7 nA. Source on VH: from VDD it carried 30 to 130 nA} 1310 -216 0 0 0.15 0.15 {}
T {Start-up: SX high pulls PG low through MSI until MSX sees the core run} 1310 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=PDB}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=VDD}
T {inverter PD to PDB, minimum size: no static current} 1310 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 120 0 1 {name=l36 lab=PDB}
C {lab_pin.sym} 1180 150 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 1220 180 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l39 lab=VSS}
T {inverter NMOS} 1310 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l40 lab=NG}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=PD}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l43 lab=VSS}
T {MD1 1/0.5: PD = 1 holds NG at VSS (core off);} 1310 260 0 0 0.15 0.15 {}
T {L = 0.5 keeps its leakage off NG when PD = 0} 1310 272 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MD3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 420 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=l45 lab=PDB}
C {lab_pin.sym} 1220 480 0 1 {name=l46 lab=PG}
C {lab_pin.sym} 1220 450 0 1 {name=l47 lab=VDD}
T {MD3 1/0.5: PD = 1 holds PG at VDD (mirror off)} 1310 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l48 lab=IREF}
C {lab_pin.sym} 1180 600 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 1220 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l51 lab=VSS}
T {MD2 1/0.5: PD = 1 pulls IREF to VSS} 1310 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MSX L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 720 0 1 {name=l74 lab=SX}
C {lab_pin.sym} 1180 750 0 0 {name=l75 lab=NG}
C {lab_pin.sym} 1220 780 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l77 lab=VSS}
T {MSX 1/1: an eighth of MN1, able to sink ~1 uA once the core runs,} 1310 710 0 0 0.15 0.15 {}
T {so SX sits within 10 mV of VSS against MSU's nA} 1310 722 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSI L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 870 0 1 {name=l78 lab=PG}
C {lab_pin.sym} 1180 900 0 0 {name=l79 lab=SX}
C {lab_pin.sym} 1220 930 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l81 lab=VSS}
T {MSI 1/1 injector: pulls PG, so MP1 drives NG; 10 to 75 uA at the start,} 1310 860 0 0 0.15 0.15 {}
T {under 10 pA once running} 1310 872 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MDX L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1020 0 1 {name=l82 lab=SX}
C {lab_pin.sym} 1180 1050 0 0 {name=l83 lab=PD}
C {lab_pin.sym} 1220 1080 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1220 1050 0 1 {name=l85 lab=VSS}
T {MDX 1/0.5: PD = 1 holds SX at VSS (MSI off)} 1310 1010 0 0 0.15 0.15 {}
T {Ladder, 45 kOhm from VDD (40 uA at 1.8 V). One resistor a segment: for a share s of VDD, R = s x 45 kOhm,} 1800 -420 0 0 0.15 0.15 {}
T {L = (R - 278) / 230.7 um at W = 1.41; the top one also gives up the switch's ~170 ohm. Moving VL or VH changes} 1800 -408 0 0 0.15 0.15 {}
T {RL1 with RL2, or RL6 with RL5, keeping the sum. Taps drive gates, and VH feeds MSU (nA).} 1800 -396 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=ML L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -280 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1780 -250 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1820 -220 0 1 {name=l54 lab=LTOP}
C {lab_pin.sym} 1820 -250 0 1 {name=l55 lab=VDD}
T {ML 20/0.15: ladder switch, off for PD = 1;} 1910 -290 0 0 0.15 0.15 {}
T {7 mV drop at 40 uA (about 170 ohm, taken from RL6)} 1910 -278 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -80 0 0 {name=RL6 W=1.41 L=46.87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -110 0 1 {name=l56 lab=LTOP}
C {lab_pin.sym} 1800 -50 0 1 {name=l57 lab=VH}
C {lab_pin.sym} 1780 -80 0 0 {name=l58 lab=VSS}
T {RL6 0.25 VDD: 11.25 k - 0.16 k, VDD to VH (0.75). Leaves the pump's P side 0.25 VDD at VH} 1910 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 60 0 0 {name=RL5 W=1.41 L=8.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 30 0 1 {name=l59 lab=VH}
C {lab_pin.sym} 1800 90 0 1 {name=l60 lab=VTB}
C {lab_pin.sym} 1780 60 0 0 {name=l61 lab=VSS}
T {RL5 0.05 VDD: 2.25 k, VH to VTB (0.70)} 1910 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RL4 W=1.41 L=18.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l62 lab=VTB}
C {lab_pin.sym} 1800 230 0 1 {name=l63 lab=VM}
C {lab_pin.sym} 1780 200 0 0 {name=l64 lab=VSS}
T {RL4 0.10 VDD: 4.5 k, VTB to VM (0.60)} 1910 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 340 0 0 {name=RL3 W=1.41 L=18.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 310 0 1 {name=l65 lab=VM}
C {lab_pin.sym} 1800 370 0 1 {name=l66 lab=VTA}
C {lab_pin.sym} 1780 340 0 0 {name=l67 lab=VSS}
T {RL3 0.10 VDD: 4.5 k, VM to VTA (0.50)} 1910 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 480 0 0 {name=RL2 W=1.41 L=8.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 450 0 1 {name=l68 lab=VTA}
C {lab_pin.sym} 1800 510 0 1 {name=l69 lab=VL}
C {lab_pin.sym} 1780 480 0 0 {name=l70 lab=VSS}
T {RL2 0.05 VDD: 2.25 k, VTA to VL (0.45)} 1910 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 620 0 0 {name=RL1 W=1.41 L=86.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 590 0 1 {name=l71 lab=VL}
C {lab_pin.sym} 1800 650 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1780 620 0 0 {name=l73 lab=VSS}
T {RL1 0.45 VDD: 20.25 k, VL to VSS. The ladder sits 0.03 VDD higher than first drawn: at ss, -40 C the tuning NMOS reaches 0.1 uA/um at 0.652 V, and VL at 0.42 VDD left it 66 mV of overdrive, where Kvco is under half its peak. The taps moved with VL, because the relock from VTA dips about 40 mV} 1910 580 0 0 0.15 0.15 {}
