# vco: the ring's start drift at ff came from the transient's operating point

**What failed.** benches/start_drift.py, run on ip/vco.spice of commit 2d7c3c2 (attempt 1 of
notes/vco-second-cut.md), ran the VCO with its real loads for 10 us from the operating point
at the band nearest 1 GHz with VCTRL at 0.70 V. The ring's frequency, read over windows of
16 cycles, moved from 0.16 us to the end:

| corner | band | frequency at the end | start_drift_pct |
|---|---|---|---|
| tt (27 C, 1.80 V) | 11 | 988.20 MHz | 0.001 |
| ss (125 C, 1.71 V) | 15 | 989.09 MHz | 0.006 |
| ff (-40 C, 1.89 V) | 8 | 1034.71 MHz | 3.346 |

At ff it rose from 1000.08 MHz at 0.16 us to 1034.71 MHz at 10 us, far over the 0.4 % limit.
PBF, the gate of the bias block's IBVCO output device behind its 1 M filter resistor, started
9.7 mV above PB, the core's gate at the other end of the resistor, and relaxed toward it with
a time constant of about 3.6 us. IBVCO rose with it, and the VCO's constant-gm share carried
it into the frequency.

**Cause.** The offset is not in the circuit. It is left by ngspice when the transient's own
operating point fails to converge by source stepping and falls back to a 10 us
pseudo-transient, which the filter's 3.6 us time constant does not finish. The benches'
options allow source stepping only, with ngspice's default of 50 iterations a step, and at ff
that ran out in 12 of the 16 bands, band 8 among them. A plain DC solution of the same deck
puts PBF 0.67 uV from PB, and the transient then has nothing to relax. The measurements are in
notes/bench-op-fallback.md. The case that started from band 7 and switched to band 8 had no
offset, because band 7's operating point converged.

Development runs of an earlier form of the second cut at ss, 125 C, 1.71 V (decks not kept)
showed a fall of about 0.3 %/us with PBF moving 4.5 mV in 2 us, only with ngspice's device
bypass on. With bypass off, as every bench now runs, the same deck was flat. The first loop,
whose drift at ss and tt started this search, ran with bypass on, and its drift fits that
effect on the same node.

**Fix.** The bias block is unchanged. benches/start_drift.py gives source stepping 500
iterations a step (`.options itl2=500`), which converges at every band at tt, ss and ff,
and it fails any run whose operating point falls back. Before the fix the band pass at ff read
band 8 from the same fallback start, near 1000 MHz, and chose it as the band nearest 1 GHz.
It now reads band 8 at 1039.3 MHz, close to where the old 10 us run settled (1034.7 MHz), and
band 7 at 1013.8 MHz, which is now the band nearest 1 GHz at ff.

**Figures after the fix.** benches/start_drift.py at commit 5ca5256, run by
`python3 benches/sweeps.py --jobs 2` (doc/sweeps.md reproduces its log):

| corner | band | case | frequency at the end | start_drift_pct |
|---|---|---|---|---|
| tt (27 C, 1.80 V) | 11 | from the operating point | 988.20 MHz | 0.001 |
| tt | 11 | band switch from 10 at 1 us | 988.20 MHz | 0.001 |
| ss (125 C, 1.71 V) | 15 | from the operating point | 989.09 MHz | 0.006 |
| ss | 15 | band switch from 14 at 1 us | 989.08 MHz | 0.004 |
| ff (-40 C, 1.89 V) | 7 | from the operating point | 1011.84 MHz | 0.008 |
| ff | 7 | band switch from 6 at 1 us | 1011.83 MHz | 0.007 |

Every case is within the 0.4 % limit. PBF stayed within 0.05 mV of PB from the start of each
reading to the end of each run. Band 8 at ff, the band of the failing run, was also run from
its operating point for 4 us with the same script's deck (a development run, not kept): it
read 1037.04 MHz at 0.16 us and 1037.01 MHz at the end, a drift of 0.007 %, where the run
before the fix had already risen from 1000.08 to 1024.33 MHz by 4 us.

**Still open.** The ring, pump, model and loop benches solve their operating points with the
same options through benches/spice.py, which sets no itl2 and accepts a fallback silently.
At ff they can start a band with IBVCO low in the same way.
