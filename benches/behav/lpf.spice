* pewband behavioural stand-in: lpf (same name and ports as cells/lpf). Ideal filter of the plan
* (architecture.md, filter row): C2 = 1.6 pF on VCTRL, R = 20 kOhm VCTRL to VINT, C1 = 50 pF on VINT.
* VFORCE = 1 pulls VINT to VM (VSEL = 00), VTA (01) or VTB (10) through an ideal 100 Ohm switch
* (5 ns on 52 pF); VSEL = 11 or VFORCE = 0: off. No supply current (the buffer is off while not forcing).
.subckt lpf VCTRL VINT VM VTA VTB VFORCE VSEL1 VSEL0 VDD VSS
R1 VCTRL VINT 20k
C1 VINT VSS 50p
C2 VCTRL VSS 1.6p
Bsel ntap 0 V = V(VSEL1,VSS) > 0.5*V(VDD,VSS) ? (V(VSEL0,VSS) > 0.5*V(VDD,VSS) ? V(VINT) : V(VTB))
+ : (V(VSEL0,VSS) > 0.5*V(VDD,VSS) ? V(VTA) : V(VM))
Bforce VINT VSS I = V(VFORCE,VSS) > 0.5*V(VDD,VSS) ? (V(VINT) - V(ntap))/100 : 0
.ends lpf
