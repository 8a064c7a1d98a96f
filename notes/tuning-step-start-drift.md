# Tuning step: the drawn ring still settling when the step comes

**What failed.** The loop bench at ss on the drawn VCO (`signoff sim signoff/sicring.toml
loop --corner ss` on c2908f7) stopped at its control-step measurement: "tuning step: the fit
misses by 6.4 % of the step", against the bench's 3 % limit. The same step had fitted on the
schematic at every corner.

**Cause.** Band 11's frequency fell from 870.8 to 868.9 MHz over the 40 cycles between the
ring's start and the 20 mV step on VCTRL, and went on falling after it: the extraction puts
212 fF of wiring on the triode line and 234 fF on the bank gate line, so their servos settle
more slowly after the start. The fit took the drift for part of the step's response.

**Fix.** `benches/tuning.py` runs an unstepped twin of the step run and reads the step's
response as the difference of the two, so that the start drift cancels. With the twin the
same step at ss fitted within 2.65 % of the step (direct share 3.6 %, fast branch 94 %,
4.28 MHz for the step; a hand run on the ss netlist of that run, not kept). The twin adds one
run of about a minute to the model and loop benches at each corner.
