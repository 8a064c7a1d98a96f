# cp: 1.1 to 8 fC a cycle at zero phase error

**What failed.** The pump bench reads the charge that one reference cycle puts into the filter
with REF and DIV edges together. With the netlist of commit a44ee3c (unlanded work, not in the history) it printed
`zero_charge_fc` over the table's codes of 2.75 and 5.64 fC at tt, 2.65 and 3.71 at ss, 6.41
and 8.00 at ff, -40 and 125 C (sign-off runs), positive at every table code (more up than
down), against the architecture's 2.5 fC. The netlist
before it gave +2.0 to +7.3 fC at tt, 27 C, code 6 (development run into the filter, not kept).

**Cause.** Not isolated. The charge hardly depends on the code (2.3 to 2.7 fC over codes 0 to 15
at tt, -40 C), so it is not the up/down current mismatch over the reset pulse, which scales
with the code; it points to the switches' injection and the steered nodes' charge. Splitting
the pump's VCP current by side (development deck, not kept) showed each side's charge off its
current x reset width by 2 to 10 fC, in opposite directions, so the sum is a small difference
of larger terms. Wider switches made it grow (8 to 15 fC with 24 to 40 um PMOS halves).

**State.** Open; the zero_charge row is missed. The cascode steering tried in
notes/cp-steered-node-charge.md gave 0.3 to 1.7 fC at tt, codes 6 and 15.

**Update.** With the second attempt's cascode steering (notes/cp-second-attempt.md) the pump
bench prints `zero_charge_fc` of 1.15 and 1.90 fC at tt, 1.57 and 1.71 at ss, 1.17 and 2.24 at
ff, -40 and 125 C (sign-off runs of 774fbce (unlanded work, not in the history)): the row is met at every point.
