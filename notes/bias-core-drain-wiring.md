# bias: core current a quarter of its design

What: the first operating point gave 2.9 uA a branch instead of 10 uA, and 74 uA of supply
current with PDB low (development decks, not kept).

Cause: two netlist faults. The wide NMOS of the beta multiplier had its drain on a node
named NB that nothing else used, not on the PMOS diode PB. With PDB low, the amplifier's
output (parked at VDD) fed current backwards through its low-Vt input pair into its diode
load.

Fix: the wide NMOS drains into PB. The amplifier's load returns to VSS through a switch
that PDB opens. The current with PDB low is now 0.4 nA at tt and 0.18 uA at ff, 125 C.
