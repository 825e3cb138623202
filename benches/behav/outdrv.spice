* pewband behavioural stand-in: outdrv (same name and ports as cells/outdrv). An ideal gated buffer of
* CKA: CLKOUT follows CKA (sharpened about mid-supply) while OUT_EN is high, low otherwise. It does not
* rebuild the duty from the three taps nor resynchronise OUT_EN: OUT_EN is held constant in every run of
* the stand-in, and the pin's duty is CKA's own (50% from the stand-in ring).
.subckt outdrv CKA CKB CKC OUT_EN CLKOUT VDD VSS
Ben nen 0 V = V(OUT_EN,VSS) > 0.5*V(VDD,VSS) ? 1 : 0
BCLKOUT CLKOUT VSS V = V(VDD,VSS)*V(nen)*0.5*(1 + tanh(8*(V(CKA,VSS)/V(VDD,VSS) - 0.5)))
* supply: the outdrv budget (0.8 mW, load included), as a constant current at 1.8 V
Ipwr VDD VSS DC 444u
.ends outdrv
