# vco: PMOS-only pass switch could not pass the bank bias

**What failed.** At ss, -40 C, 1.71 V the ring's band frequencies fell with the supply (band 15
at 1.00 V: 1055 MHz at 1.71 V against 1359 MHz at 1.89 V) and band 0 stopped at VCTRL = 0.40 V
(deck not kept, constant-gm bench current).

**Cause.** Each bit's gate line took VBP through a single pfet_01v8 with its gate at 0 V. Once
the bank replica was given a large overdrive, VBP sits at 0.3 to 0.7 V, below that PMOS's
|Vth| (about 0.8 to 1.05 V), so the switch was off and the unit gates were left floating.

**Fix.** A transmission gate: an NMOS (gate B) in parallel with the PMOS (gate B inverted), so
VBP passes anywhere from 0.3 V to VDD - 0.6 V.
