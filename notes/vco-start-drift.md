# vco: the ring's start drift at ff comes from the IBVCO filter node

**What failed.** benches/start_drift.py, run on ip/vco.spice of commit 2d7c3c2 (attempt 1 of
notes/vco-second-cut.md), ran the VCO with its real loads for 10 us from the operating point
at the band nearest 1 GHz with VCTRL at 0.70 V. The ring's frequency, read over windows of
16 cycles, moved from 0.16 us to the end:

| corner | band | frequency at the end | start_drift_pct |
|---|---|---|---|
| tt (27 C, 1.80 V) | 11 | 988.20 MHz | 0.001 |
| ss (125 C, 1.71 V) | 15 | 989.09 MHz | 0.006 |
| ff (-40 C, 1.89 V) | 8 | 1034.71 MHz | 3.346 |

At ff it rose from 1000.08 MHz at 0.16 us to 1014.77 at 2 us, 1024.33 at 4 us, 1029.79 at
6 us and 1034.71 at 10 us, far over the 0.4 % limit. A second run of the script
(`--cases switch`, same commit's VCO) started each corner at the band below and switched to
the same band at 1 us: start_drift_pct 0.001 at tt, 0.003 at ss and 0.007 at ff, with band 8
at ff settled at 1037.13 MHz from 1.16 us on.

**Cause.** The slow node is PBF, the gate of the bias block's IBVCO output device behind its
1 M filter resistor. Its time constant, fitted to the ff run, is about 3.6 us. At ff the operating point puts PBF 9.7 mV
above PB, the core's gate at the other end of the resistor. In the transient PBF relaxes
toward PB (7.3 mV apart at 1 us, 4.2 at 3 us, 1.8 at 6 us, 0.6 at 10 us), IBVCO rises, and
the VCO's constant-gm share (55 % of the bank and tail currents in attempt 1) carries it
into the frequency: VBP fell 14.7 mV and VTRI 8.6 mV over the run. At tt and ss PBF sits
within 0.03 mV of PB from the start and nothing moves. The ring's ripple does not reach
PBF (under 0.04 mV peak to peak), so the ring's activity does not push the node. A DC
current of about 10 nA through the 1 M resistor exists in the operating point and not in
the transient. The switch run at ff, which started from band 7's operating point, had no
such offset, so the offset belongs to one operating-point solution rather than to a
leakage that the node always carries. Whether it is the solver's landing point on a node
tied only through 1 M or a device's DC current was not found in this session.

Development runs of an earlier form of the second cut at ss, 125 C, 1.71 V (decks not kept)
showed the first loop's case, a fall of about 0.3 %/us with PBF moving 4.5 mV in 2 us, only
with ngspice's device bypass on. With bypass off, as every bench now runs, the same deck
was flat. The first loop, whose drift at ss and tt started this search, ran with bypass on,
and its drift fits that effect on the same node.

**Fix.** Not made. Attempt 2 takes a smaller share (33 %) of IB, which scales this drift
down but does not remove it. The bias block must put PBF's operating point where its
transient settles (for example by starting every loop deck with PDB low and the fast start
running, or by a filter without a 1 M node). The loop deck starts from its operating point
with PDB high, so it can meet the same offset at ff.
