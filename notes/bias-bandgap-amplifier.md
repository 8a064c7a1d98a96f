# bias: the bandgap's two-stage amplifier oscillated

What: with a two-stage amplifier (to remove its systematic offset) VMID oscillated at about
10 MHz, from 0.2 to 1.4 V at the PNP nodes (a development deck at tt, not kept).

Cause: the Miller-compensated loop's unity gain (5 to 50 MHz) lay above the poles of the
PNP nodes (R1 with eight PNPs).

Fix: a single stage whose output is the mirror gates, with 3.2 pF there as the dominant
pole. Its load devices are 4 um long, which keeps the offset small. VMID now stays within
0.683 to 0.716 V over tt/ss/ff, -40/27/125 C and 1.71/1.8/1.89 V (decks run_bop_*.sp).
