* pewband behavioural stand-in: wcmp (same name and ports as cells/wcmp). Two ideal comparators with
* 60 mV of hysteresis on the inner side (XSPICE hyst on VINT less the threshold): CMP_HI rises when VINT
* goes above VH and falls below VH - 60 mV; CMP_LO rises when VINT goes below VL and falls above
* VL + 60 mV. IREF is not loaded. No delay beyond the output edge (20 ps).
.subckt wcmp VINT VL VH CMP_HI CMP_LO IREF VDD VSS
* inputs centred on the middle of each hysteresis loop
Bdhi ndhi 0 V = V(VINT) - V(VH) + 0.03
Bdlo ndlo 0 V = V(VL) + 0.03 - V(VINT)
Ahi ndhi nhi wcmp_hyst
Alo ndlo nlo wcmp_hyst
.model wcmp_hyst hyst(in_low=-1m in_high=1m hyst=0.03 out_lower_limit=0 out_upper_limit=1
+ input_domain=0.1m fraction=FALSE)
BHI CMP_HI VSS V = V(nhi)*V(VDD,VSS)
BLO CMP_LO VSS V = V(nlo)*V(VDD,VSS)
* supply: the wcmp+ladder budget (0.4 mW) less the stand-in ladder's share, as a constant current
Ipwr VDD VSS DC 167u
.ends wcmp
