* pewband behavioural stand-in: cp (same name and ports as cells/cp). Ideal switched currents: UP sinks
* ICP from VCTRL, DN sources it; ICP = code x 2.5 uA; CP_EN low: no current. IREF is not loaded.
* The pump's current fades to zero within 0.1 V of either rail, as a real pump's compliance would.
.subckt cp UP UPB DN DNB VCTRL ICP4 ICP3 ICP2 ICP1 ICP0 CP_EN IREF VDD VSS
* logic levels as fractions of the supply (UP/DN pass continuously through their edges)
Bup nup 0 V = max(0, min(1, V(UP,VSS)/V(VDD,VSS)))
Bdn ndn 0 V = max(0, min(1, V(DN,VSS)/V(VDD,VSS)))
Bcode ncode 0 V = (V(ICP4,VSS) > 0.5*V(VDD,VSS) ? 16 : 0) + (V(ICP3,VSS) > 0.5*V(VDD,VSS) ? 8 : 0)
+ + (V(ICP2,VSS) > 0.5*V(VDD,VSS) ? 4 : 0) + (V(ICP1,VSS) > 0.5*V(VDD,VSS) ? 2 : 0)
+ + (V(ICP0,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
Ben nen 0 V = V(CP_EN,VSS) > 0.5*V(VDD,VSS) ? 1 : 0
* current out of VCTRL: UP sinks (positive), DN sources (negative)
Bpump VCTRL VSS I = 2.5u*V(ncode)*V(nen)*( V(nup)*max(0, min(1, V(VCTRL,VSS)/0.1))
+ - V(ndn)*max(0, min(1, V(VDD,VCTRL)/0.1)) )
* supply: 0.2 mW of the pfd+cp budget (0.3 mW), drawn as a constant current at 1.8 V
Ipwr VDD VSS DC 111u
.ends cp
