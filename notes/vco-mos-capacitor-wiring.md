# vco: MOS capacitors wired with the line on a drain

**What failed.** In attempt 1 of the third cut (a branch that did not land; its netlist is not kept) the model bench at ss, -40 C
stopped in its control step with "tuning step: the fit misses by 348 % of the step", and at
ss, 125 C the VCO's bias gave 31.3 ps of jitter against the 12 ps limit. A development deck of
band 8 at ss, -40 C, 1.71 V with VCTRL held at 0.70 V (deck not kept) showed the ring running
between 700 and 925 MHz in a steady cycle of about 150 ns. VTRI swung between 0.45 and 0.76 V
and the servo's output node between 0.97 and 1.47 V, so the triode servo was oscillating, and
the step bench's fit read that cycle as the step response.

**Cause.** Every MOS capacitor of the cut was written with the line on the drain and the gate on
the rail (`xcvt so VSS VSS VSS`, and the same for xcnt, xcpt, xcbp, xcru and xcvm in vcobias).
Each was an off transistor, a few tens of fF of junction, not the 6 to 30 pF meant. The triode
servo had no dominant pole, and the five 1 Mohm line filters had their corners in the MHz
range instead of 5 to 16 kHz, so the resistors' own noise (about 0.15 uV/rtHz at 125 C) and the
references' noise reached NTAIL, PTAIL, VBANK, VREF and VMIDF unfiltered.

**Fix.** Each capacitor's gate is now its line, with source, drain and body on the rail it is
meant to hold the line to (attempt 2, on the same branch). The NTAIL capacitor is a low-Vt device so that it stays
inverted at 0.8 V at ss, -40 C. With the fix the same deck settles at 803.5 MHz, and the step
fit at that point passes with a misfit of 1.4 % of the step (322 MHz/V). The model bench's
figures are in notes/vco-third-cut.md.
