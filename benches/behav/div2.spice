* pewband behavioural stand-in: div2 (same name and ports as cells/div2). An XSPICE toggle flip-flop on
* the rising edge of CK at mid-supply, reset (CK2 low) while RSTB is low; clock-to-output 20 ps.
.subckt div2 CK CK2 RSTB VDD VSS
Bnck nck 0 V = V(CK,VSS)/V(VDD,VSS)
Bnrst nrst 0 V = V(RSTB,VSS)/V(VDD,VSS)
Ain [nck nrst] [dck drstb] div2_adc
.model div2_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Ainv drstb drst div2_inv
.model div2_inv d_inverter(rise_delay=1p fall_delay=1p)
Ahi dhi div2_one
.model div2_one d_pullup(load=0)
Alo dlo div2_zero
.model div2_zero d_pulldown(load=0)
Aff dhi dck dlo drst dq dqb div2_tff
.model div2_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
Aout [dq] [aq] div2_dac
.model div2_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bck2 CK2 VSS V = V(aq)*V(VDD,VSS)
* supply: half the dividers' budget (1.0 mW), drawn as a constant current at 1.8 V
Ipwr VDD VSS DC 278u
.ends div2
