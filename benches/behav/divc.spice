* pewband behavioural stand-in: divc (same name and ports as cells/divc). Divide CK2 by 6 + NSEL: five
* XSPICE d_fdiv counters (6 to 10) run side by side and NSEL picks one; FB rises 20 ps after the CK2 edge
* that ends a count. NSEL is held constant in every run of the stand-in, so picking the output stands in
* for loading NSEL at the terminal count. RSTB low stops the counters' clock (they start from count 0 at
* release, as after a reset). Codes 5 to 7 are invalid: FB stays low.
.subckt divc CK2 NSEL2 NSEL1 NSEL0 RSTB FB VDD VSS
Bnck nck 0 V = V(CK2,VSS)/V(VDD,VSS)
Bnrst nrst 0 V = V(RSTB,VSS)/V(VDD,VSS)
Ain [nck nrst] [dck drstb] divc_adc
.model divc_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Agate [dck drstb] dckg divc_and
.model divc_and d_and(rise_delay=1p fall_delay=1p)
A6 dckg dq6 divc_by6
A7 dckg dq7 divc_by7
A8 dckg dq8 divc_by8
A9 dckg dq9 divc_by9
A10 dckg dq10 divc_by10
.model divc_by6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=19p fall_delay=19p)
.model divc_by7 d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=19p fall_delay=19p)
.model divc_by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=19p fall_delay=19p)
.model divc_by9 d_fdiv(div_factor=9 high_cycles=4 i_count=0 rise_delay=19p fall_delay=19p)
.model divc_by10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=19p fall_delay=19p)
Aout [dq6 dq7 dq8 dq9 dq10] [a6 a7 a8 a9 a10] divc_dac
.model divc_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bsel nsel 0 V = (V(NSEL2,VSS) > 0.5*V(VDD,VSS) ? 4 : 0) + (V(NSEL1,VSS) > 0.5*V(VDD,VSS) ? 2 : 0)
+ + (V(NSEL0,VSS) > 0.5*V(VDD,VSS) ? 1 : 0)
BFB FB VSS V = V(VDD,VSS)*( V(nsel) < 0.5 ? V(a6) : V(nsel) < 1.5 ? V(a7) : V(nsel) < 2.5 ? V(a8)
+ : V(nsel) < 3.5 ? V(a9) : V(nsel) < 4.5 ? V(a10) : 0 )
* supply: half the dividers' budget (1.0 mW), drawn as a constant current at 1.8 V
Ipwr VDD VSS DC 278u
.ends divc
