* pewband behavioural stand-in: pfd (same name and ports as cells/pfd). Ideal tri-state PFD: two XSPICE
* d_dff (D = 1) clocked by REF and FB, reset by UP AND DN after a set reset delay of 150 ps, the budget's
* minimum UP/DN pulse (architecture.md, pfd row). Every XSPICE delay is set (the default is 1 ns).
.subckt pfd REF FB UP UPB DN DNB VDD VSS
* inputs normalised to the supply, so the 0.5 threshold is mid-supply at any VDD
Bnref nref 0 V = V(REF,VSS)/V(VDD,VSS)
Bnfb nfb 0 V = V(FB,VSS)/V(VDD,VSS)
Ain [nref nfb] [dref dfb] pfd_adc
.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Ahi dhi pfd_one
.model pfd_one d_pullup(load=0)
Alo dlo pfd_zero
.model pfd_zero d_pulldown(load=0)
* REF sets UP, FB sets DN (output delay 10 ps)
Aup dhi dref dlo drst dup dupb pfd_ff
Adn dhi dfb dlo drst ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
* reset = UP AND DN, rising 150 ps late: both pulse together for ~160 ps in lock, no dead zone
Arst [dup ddn] drst pfd_and
.model pfd_and d_and(rise_delay=150p fall_delay=10p)
Aout [dup dupb ddn ddnb] [aup aupb adn adnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
* full-swing outputs between VSS and VDD
Bup UP VSS V = V(aup)*V(VDD,VSS)
Bupb UPB VSS V = V(aupb)*V(VDD,VSS)
Bdn DN VSS V = V(adn)*V(VDD,VSS)
Bdnb DNB VSS V = V(adnb)*V(VDD,VSS)
* supply: 0.1 mW of the pfd+cp budget (0.3 mW), drawn as a constant current at 1.8 V
Ipwr VDD VSS DC 55.6u
.ends pfd
