* pewband behavioural stand-in: bias (same name and ports as cells/bias). Ideal ratiometric ladder taps
* (VL 0.42, VTA 0.47, VM 0.57, VTB 0.67, VH 0.72 of VDD) and the fixed IREF interface: an ideal 10 uA into
* the kit nfet_01v8 W=4 L=2 diode, so that transistor cp and wcmp cells mirror the real reference voltage
* at the corner. PD high turns the reference and the taps off.
.subckt bias PD IREF VL VM VH VTA VTB VDD VSS
Bon non 0 V = V(PD,VSS) > 0.5*V(VDD,VSS) ? 0 : 1
Biref VDD IREF I = 10u*V(non)
XD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
BVL VL VSS V = 0.42*V(VDD,VSS)*V(non)
BVTA VTA VSS V = 0.47*V(VDD,VSS)*V(non)
BVM VM VSS V = 0.57*V(VDD,VSS)*V(non)
BVTB VTB VSS V = 0.67*V(VDD,VSS)*V(non)
BVH VH VSS V = 0.72*V(VDD,VSS)*V(non)
* supply: the bias budget (0.1 mW) and a 100 uA ladder's 0.18 mW, as a constant current at 1.8 V
Ipwr VDD VSS DC 156u
.ends bias
