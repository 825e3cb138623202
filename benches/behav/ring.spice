* pewband behavioural stand-in: ring (same name and ports as cells/ring). A continuous phase integrator,
* never event-driven: the phase PH (in cycles, 1 V = 1 cycle) integrates the frequency
*   f = f_b + Kvco_b (VCTRL - VM),   VM = 0.57 VDD,
*   f_b = 1/(T0 + b dT) at VM in band b (b = the count of BAND bits set; band 0 the fastest),
*   Kvco_b = -kT f_b^2 (the plan's Kvco scales as f^2: -400 MHz/V at 1 GHz, -144 at 600 MHz),
* with T0 = 0.54 ns, dT = 0.115 ns (a unit step of 0.53 of the 0.216 ns span from VL to VH) and
* kT = 0.4 ns/V, so band 4 holds 1 GHz at VM. Tap outputs: full swing, rising when the phase crosses an
* integer, 50% duty, edges ~35 ps (10-90% at 1 GHz); CKC rises T/3 after CKA and CKB 2T/3 after, as in the
* three-stage ring A -> B -> C -> A. Self-starting: the phase runs from 0 from the first time step.
.subckt ring VCTRL BAND18 BAND17 BAND16 BAND15 BAND14 BAND13 BAND12 BAND11 BAND10 BAND9 BAND8 BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKA CKB CKC VDD VSS
Bband nb 0 V =
+ (V(BAND0,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND1,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND2,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND3,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND4,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND5,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND6,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND7,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND8,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND9,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND10,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND11,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND12,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND13,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND14,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND15,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND16,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND17,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
+ + (V(BAND18,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
* f_b and f in GHz (1 V = 1 GHz): T0 = 0.54 ns, dT = 0.115 ns, kT = 0.4 ns/V
Bfb nfb 0 V = 1/(0.54 + 0.115*V(nb))
Bf nf 0 V = max(0.05, V(nfb) - 0.4*V(nfb)*V(nfb)*(V(VCTRL,VSS) - 0.57*V(VDD,VSS)))
* phase integrator: 1 pF charged by 1 mA per GHz from time 0 on (none at the operating point, so the
* phase starts at 0); 1e14 Ohm gives the node a DC path (it leaks 4 nA at 4000 cycles against 1 mA:
* 4 ppm, which the loop tracks)
Cph ph 0 1p
Rph ph 0 1e14
Bph 0 ph I = time > 0 ? 1e-3*V(nf) : 0
* taps: tanh(10 sin) gives 10-90% edges of 0.035 of a period
Bcka CKA VSS V = 0.5*V(VDD,VSS)*(1 + tanh(10*sin(2*pi*V(ph))))
Bckc CKC VSS V = 0.5*V(VDD,VSS)*(1 + tanh(10*sin(2*pi*(V(ph) - 1/3))))
Bckb CKB VSS V = 0.5*V(VDD,VSS)*(1 + tanh(10*sin(2*pi*(V(ph) - 2/3))))
* supply: the ring's budget, 3.0 mW with taps, drawn as a constant current at 1.8 V
Ipwr VDD VSS DC 1.667m
.ends ring
