# cp: the four-bit pump's sink ran 14 to 18 % short

**What failed.** With the pump's code widened to four bits (5 uA units, 20 to 95 uA), the
pulsed measurement of the model bench (`benches/pump.py`) gave down currents 18 to 20 %
under the up currents at every code at tt, -40, 27 and 125 C (code 0: 20.2 uA up, 16.4 uA
down at 27 C). A DC operating point of the pump with DN held on (a deck not kept) gave
17.1 uA from the always-on sink leg against 24.9 uA in the 25 uA reference: 14 % short of
the 4:5 ratio.

**Cause.** The sink legs' units are 2 um fingers, and the reference was one 10 um finger at
the same length. The kit's narrow-width dependence raises the threshold of the narrow
fingers, so the ratio of widths was not the ratio of currents. The PMOS side, with 4 um
fingers against one 20 um finger, was within 0.5 %.

**Fix.** Every mirror device of the pump is built of the legs' own fingers: the NMOS
reference and the leg that feeds the PMOS reference are five 2/1.5 fingers, the PMOS
reference, the dump follower's tail and the HOLD buffer's tail and pull-up are 4/1.5
fingers. The same DC point now gives 19.84 uA down and 19.93 uA up, and the pulsed bench
at tt gives up/down mismatch of 1.0 to 6.6 % and at most 4.6 % from nominal over codes 0,
3, 7, 11 and 15 at VMID and codes 0, 7 and 15 at both window edges (the worst at code 0).
