# cp: no current at code 3

What: the first DC sweep gave zero up and down current at code 3 only (deck
/work/dev/cpbias/run_cp_tt.sp).

Cause: the cascode gate node of the four-unit leg was named GND, which ngspice takes as
ground; at code 3 its enable switch shorted IREF to ground.

Fix: the leg gate nodes are GN1, GN2, GN4 and GP1, GP2, GP4. No node in the IP may be
named GND or 0.
