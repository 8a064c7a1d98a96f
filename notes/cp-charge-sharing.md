# cp: 40 to 100 fC a cycle into the filter with UP and DN pulsing together

What: with UP and DN both high for 0.4 ns every 20 ns (the PFD's reset pulse in lock) and
the filter attached, C1 drifted as if the pump added 42 fC a cycle at VCP = 0.7 V and 99 fC
at 0.4 V, code 1, tt (development decks, not kept). That is the charge of
50 uA for 0.8 to 2 ns: a large static phase offset and reference spur.

Cause: the idle current was dumped straight to the opposite rail, so the sink's node X
rested near VDD less a threshold and the source's node Y near a PMOS threshold above VSS.
When a switch turned toward VCP, the 80 to 100 fF on X (eight cascode drains and the
switches) and on Y discharged into the filter.

Fix: the idle currents go to a dump node VD that a 25 uA follower holds at V(VCP), so X and
Y rest at V(VCP). Both idle currents meet at VD and cancel there. With the final netlist
the same run gives +3.6 fC at 0.4 V, -1.3 fC at 0.7 V and +7.0 fC at 1.0 V at tt (the same decks,
not kept), and -3.2 fC at 1.0 V at ss, -40 C, 1.71 V (not kept). Before the dump switches' low-Vt PMOS halves were made 1 um long, the last
case gave -14 fC: there the follower's low-Vt PMOS pair runs short of headroom above about
0.9 V. A follower input that reaches 1.0 V at ss, cold, is still open.

Update: the follower now hands its tail to an NMOS pair near the top of the window, and the
dump switches match the VCP switches (notes/cp-rest-and-follower.md). These figures came from
decks that read the filter's drift; the pump bench now reads the charge of a zero-width cycle
through an ammeter into the filter (notes/cp-steered-node-charge.md for what it found).
