# bench: the transient's operating point fell back to a pseudo-transient at ff

**What failed.** At ff (-40 C, 1.89 V, resistors and capacitors low) the start drift deck's
transient began with PBF, the IBVCO filter node of the bias block, 9.66 mV above PB. A DC
solution of the same deck (`op` in place of `tran`) put PBF 0.67 uV from PB, and the 1 M
resistor then carried 0.78 pA, which the fast-start switch's junctions account for. At the
start of the transient the resistor carried 11.3 nA, while every device on PBF carried under
2 pA (the kit's FET models have no gate current, `igcmod = 0`). The start was therefore not
a DC solution, and the filter's capacitance carried the difference for several microseconds.

**Cause.** The transient's operating point is solved by source stepping only (the benches'
`.options noopiter gminsteps=0`). In that mode ngspice's source stepping gives each step at
most itl2 Newton iterations, 50 by default. At ff it ran out of them in 12 of the 16 bands
(1 to 6, 8 to 10, 12 to 14). ngspice then printed "source stepping failed" and fell back to
its pseudo-transient operating point, a transient of 10 us from zero with the supplies
ramped. The filter's time constant is about 3.6 us, so 10 us leaves PBF short of its DC
value. Setting the pseudo-transient's length with the `optran` command confirms it: PBF sat
9.66 mV off PB after 10 us, 0.58 mV after 20 us and 1.3 uV after 40 us, a ratio of 16.7 per
10 us, which is a time constant of 3.55 us. At tt and ss source stepping succeeded in every
band, and at ff it succeeded in bands 0, 7, 11 and 15. A plain `op` of the same deck
succeeded at ff too, so only the transient's own operating point was affected. These runs
used development decks built from benches/start_drift.py, which are not kept.

**Fix.** benches/start_drift.py adds `.options itl2=500` to its decks. Source stepping then
succeeds in all 48 band and corner points, and PBF starts within 0.7 uV of PB at tt and ff
and 12.6 uV at ss (junction leakage at 125 C). The script also fails any run whose log
shows "source stepping failed" or "Transient op started", because such a run does not start
from the DC solution and can mimic a slow drift.

**Still open.** The ring, pump, model and loop decks take their options from benches/spice.py,
which has no itl2 setting, and `ngspice()` there accepts a fallback without a word. The
ring bench reads each band 20 to 30 ns after its operating point, so a band that falls back
is read with IBVCO low. In the ring runs that benches/sweeps.py made at commit f3de42c the
logs show these fallbacks:

| crossing | band edges session | VMID session |
|---|---|---|
| ss_cold | 4 of 65 points | 0 of 16 |
| ff_hot_low | 12 of 59 (all at -40 C) | 0 of 16 |
| ss_rc_low | 2 of 50 | 1 of 16 |
| ff_rc_high | 16 of 47 | 7 of 16 |

At ff_rc_high the bands came out of order (band 15 at 934.1 MHz at 1.00 V, under band 13's
967.7 MHz), so range_high read as missed. The same ring bench, run again by hand at
ff_rc_high with `itl2=500` added to the options in a scratch copy of the benches, read the
bands in order, with band 15 at 1004.6 MHz at 1.00 V, so range_high was met there. One
point of that run (band 2 at 0.40 V) still fell back and read 459.4 MHz, under band 1's
485.2 MHz, so 500 iterations are not enough everywhere. A bench must treat a fallback as a
failure, as benches/start_drift.py now does, and not only raise itl2. Reruns of the same kind at
ff_hot_low and ss_rc_low had no fallback and gave search_margin_pct -1.702 against -1.693
and -6.445 against -6.454, so those two misses are not caused by the fallback. At
ff_rc_high search_margin_pct stayed negative (-2.118 against -9.608).

With the benches' options raised to 500 iterations, the model bench's PFD noise deck still fell
back at ss, -40 C and 125 C (model bench on 81fcf5c). Its deck passed with 2000 iterations,
so every bench now takes 2000 (benches/spice.py).

In the sign-off run of 3d8d7a3 (stopped early, see notes/ci-concurrent-configurations.md)
the PFD noise deck fell back again at tt and ss, 125 C, with 2000 iterations. Its deck at
those points, run by hand, fell back at 10000 iterations at tt, 125 C and at neither point
with 50000, so that deck alone took 50000 (benches/noise.py at f5dc954).

**Later: the cost.** The CI run of 19a8ab3 ran past its 7200 s. Many iterations a step cost
time where a step fails, since a failing step spends them all before ngspice cuts it: at tt,
-40 C, 1.89 V a ring point's operating point took about 7000 iterations with 2000 a step and
about 1200 with 200 a step, against about 5300 for its whole transient, and the 50000 of the
PFD noise deck kept one model point over 30 minutes in that deck. Fixed source stepping in
ngspice's older form (`srcsteps` = 10, 50 or 200) fell back in more points, not fewer. With 200
a step, the twelve VMID sessions of the ring bench fell back in 3 of 192 points (at ff,
-40 C), and every point that did not fall back read its frequency within 0.05 % of the run
with 2000 (scratch copies of the VMID decks of the 4d7338f run, not kept). So a deck now
runs with 200 a step first and, where it falls back, once more with 2000; a ring session
redoes only its points that fell back, which it finds by a marker that the deck echoes before
each point into a log kept in order (benches/spice.py, `fallen_back`). At one ff point a
fallback's own pseudo-transient ran on for over ten minutes, so the decks cut it to 2 ns
(`optran`): it is never used, only detected. The PFD noise deck no longer needs 50000
(notes/bench-pfd-noise-operating-point.md).
