# cp: up current falls at VCP = 1.0 V, code 3, ss

What: at ss and 1.71 V the up/down mismatch reached -6 to -8 % at code 3 near the top of
the window (a development deck, not kept).

Cause: the switch from the source's node Y to VCP was an NMOS (gate drive 1.71 - 1.0 V, less
its body effect) in parallel with a standard PMOS whose threshold (about 1.1 V at ss, cold)
is above the 1.0 V it has to pass. Neither conducted 200 uA well.

Fix: the PMOS halves of the steering switches are pfet_01v8_lvt, 8/0.35 um. Code 3 at ss,
1.71 V is now within -1.1 / +1.6 % mismatch over 0.40 to 1.00 V.
