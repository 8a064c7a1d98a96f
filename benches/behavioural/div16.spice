* Behavioural stand-in for div16 (development only): four XSPICE toggle stages.
.subckt div16 VDD VSS INP INN IB RSTB DIV
rib IB VSS 10k
bc c VSS V = v(INP) > v(INN) ? 1 : 0
br r VSS V = v(RSTB) > 0.9 ? 0 : 1
aadc [c r] [cd rd] div16_adc
a1 nq1 cd NULL rd q1 nq1 div16_dff
a2 nq2 q1 NULL rd q2 nq2 div16_dff
a3 nq3 q2 NULL rd q3 nq3 div16_dff
a4 nq4 q3 NULL rd q4 nq4 div16_dff
adac [q4] [DIV] div16_dac
.model div16_adc adc_bridge(in_low=0.5 in_high=0.5)
.model div16_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model div16_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends
