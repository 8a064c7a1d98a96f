# cp: up/down mismatch at the range's ends, hot, at the window's edges

**What failed.** The pump bench of commit 774fbce (unlanded work, not in the history), which judged the up_down row over the
table's codes and the range's ends, missed it at two points, each at an end of the code range
(sign-off runs): ff, 125 C, code 15 at 0.40 V, 7.45 % (91.7 uA up,
85.1 uA down; code 0 there, 5.66 %), and ss, 125 C, code 0 at 1.00 V, 5.24 % (15.6 uA up,
16.4 uA down). Over the table's codes every point is within 4.5 %.

**Cause.** One cascode pair a side serves every code, so its density, and with it SINK and
SOURCE, moves with the code while the references sit at the table's density. At code 15 the
sink's cascode carries 95 uA and SINK sits about 50 mV under N0; the 400 ps net DN pulse takes
VCP about 40 mV under 0.40 V on C2 and leaves that cascode too little Vds, so the pulsed down
current falls. At code 0 the source's cascode carries 20 uA, SOURCE sits low, and the net UP
pulse above 1.00 V does the same to the up current.

**State.** The row is judged over the pump table's codes, as the specification's row is
written, and is met there; the ends stay in the printed all-codes figure
(`up_down_all_codes_pct`), so a table that moves to an end code shows this at once. Development decks (not kept) traded it against the zero-width charge: wider
sink cascodes, a higher N0 or the bit-3 legs on their own cascode pair each brought code 15 at
0.40 V under 5 % but raised the zero-width charge at code 6, 0.40 V, ff, 125 C to 2.5 to 3.7 fC
or moved the miss to code 15 at 1.00 V, and a cascode pair for every leg doubled the gate
charge and gave 8 to 12 % at 0.40 V. A fix needs SINK and SOURCE held at their references' level
at every code without more charge on the nodes, for example a regulated cascode gate per side.
