# vco: pfet_01v8 loads starve at 1.71 V and cold

**What failed.** With pfet_01v8 loads (bank L=0.5 with its gate near ground, triode gate
referred to VSS) the ring's frequency followed the supply and threshold: at tt, -40 C, band 15
at 1.00 V gave 969 MHz at 1.71 V and 2016 MHz at 1.89 V, the frequency drift at fixed band and
VCTRL over temperature and supply was over 50 %, and at ss, -40 C, 1.71 V bands 0 to 5 stopped
at VCTRL = 0 (deck not kept).

**Cause.** pfet_01v8 has |Vth| of about 0.8 V at L=0.15 and 1.05 V at L=0.3 at -40 C (read from
a DC sweep of single devices), so at 1.71 V the loads have little overdrive left, and a gate
voltage referred to VSS makes their conductance follow VDD one for one.

**Fix.** All ring loads are pfet_01v8_lvt, and both the bank gates and the triode gates are
driven from diode-connected replicas of their own type and length, referred to VDD, fed by
currents mirrored from IB: each load's overdrive is then set by a current, not by VDD or |Vth|.
