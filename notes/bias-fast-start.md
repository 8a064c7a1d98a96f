# bias: IBVCO not settled when the band search starts

What: the review's case was that a filter of 1.6 us or more leaves IBVCO 60 to 82 % settled
at 1.44 us. The first fast start (a switch across a 150 k by 20 pF filter) did not help:
IBVCO was still 1 to 2 % off at 4 us (a development deck, not kept; the committed bench benches/bias.sp measures the same settling).

Cause: with the filter's resistor shorted, the core (10 uA a branch) had to slew 20 pF of
MIM capacitance and several pF of mirror gates by more than 1 V, and took well over 1 us.
Then the timer's inverter, with a standard PMOS, tripped near 0.6 V, so the switch opened
0.3 us after PDB, before the core had settled. At 125 C a parking PMOS on the 1 M node
leaked about 1.5 nA, which moved IBVCO by 1 % after the switch opened (settle 1.38 us at ss).

Fix: the filter is 1 M of res_high_po with 1.8 pF of MIM plus the IBVCO device's own gate
(about 3 pF), and the core runs 20 uA a branch with small mirror units, so that it settles to
about 1 mV within 0.3 us. The timer's inverter has a low-Vt PMOS, and it opens 0.44 to
0.81 us after PDB. The 1 M node is parked through the closed fast-start switch, with no
device of its own. settle_us is now 0.12 to 0.87 us over tt, ss and ff at -40, 27 and
125 C (decks hb_*.sp).
