# div16: divider stops at the fast corner, 125 C

**What.** With a latch swing of 0.45 V at tt (0.41 V at ff, 125 C) the divider
divided 0.3 to 4 GHz at tt, ss and ff cold, but at ff, 125 C (1.71 and 1.89 V)
DIV stopped at every input frequency: the third stage's outputs settled to a
balanced 1.686 V on both sides while its clock still switched (decks not
kept).

**Cause.** The clock pair's on device sits in triode, so the tail node is set by
the sense or hold pair above it (about Vgs below the high level). The off clock
device then sees Vgs = Vgs(sense) + Vds(clock) - swing. At ff, 125 C the load
resistor is 8 % under nominal, the body-effected threshold of the upper pairs
is high, and with 0.41 V of swing the off clock device carried about a fifth
of the tail. Both halves of a latch were then partly on together, the loop
gain of the master-slave pair over a cycle fell below one, and the stage
decayed to its symmetric state.

**Fix.** Load resistors 25 % larger: latch swing about 0.56 V at tt, 0.48 V
at ff, 125 C. The off clock device then takes about 2 % of the tail in hold
(deck not kept, ff, 125 C, 1.89 V), and the divider divides at ff, 125 C
up to 4 GHz. Wider sense and hold pairs (2 um a unit) also worked but cost
about 15 % more delay and input-side capacitance; a 40 % larger swing worked
too but leaves less headroom for the sense pair at ss, 1.71 V.
A remaining failure at 0.2 to 0.3 GHz, 125 C (the first stage double toggling
on a slow clock edge, as in the low-frequency note) was removed by a 100 uA
cross-coupled pair across the second input-buffer stage (hysteresis).
