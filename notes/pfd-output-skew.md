# pfd: UP/UPB edges not aligned

**What.** In the first version UP came from the flip-flop through a kit
inverter and a driver, UPB through an always-on pass gate and the same driver.
At tt (deck not kept, REF leading DIV by 0.5 ns) UPB fell 39 ps after UP
rose; with a wider pass gate the rising edges met but the falling edges were
33 ps apart.

**Cause.** The kit inverter's hvt PMOS makes its rise much slower than its
fall, while the pass gate delays both edges alike, so no single pass-gate
width matches both edges.

**Fix.** The first inversion is a balanced inverter of our own (0.42/0.84 um),
the pass gate minimum (0.42 um), the complementary driver 0.84/1.2 um against
0.84/1.68 um for the true one. Skew within 2.3 ps at tt (deck not kept, tt);
over the whole phase sweep of the characteristic bench (deck not kept) within
1.2 ps at tt and ss and 4.3 ps at ff. A weak cross-coupled pair between the two paths, tried on the way,
failed at ff (see the note on the stuck flip-flop output) and was removed.
