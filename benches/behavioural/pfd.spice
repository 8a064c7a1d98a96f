* Behavioural stand-in for pfd (development only): two XSPICE flip-flops, AND reset with 200 ps delay.
.subckt pfd VDD VSS REF DIV UP UPB DN DNB
aadc [REF DIV] [r d] pfd_adc
apu one pfd_pu
a1 one r NULL rst qu nqu pfd_dff
a2 one d NULL rst qd nqd pfd_dff
aand [qu qd] rst pfd_and
adac [qu nqu qd nqd] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9)
.model pfd_pu d_pullup
.model pfd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model pfd_and d_and(rise_delay=200p fall_delay=200p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends
