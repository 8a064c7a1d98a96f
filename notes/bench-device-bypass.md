# bench: device bypass ran the ring fast and let its phase wander

**What failed.** With ngspice's device bypass on (the benches' options carried `bypass=1`),
the ring at tt, band 4, ran at 935.0 MHz where the same deck with bypass off gave
928.1 MHz (0.7 %), and a tighter time-step tolerance agreed with 928.1. Over 40 cycles the
simulated phase also wandered by about 1 ps, which the impulse sensitivity function's
charge kicks, reading shifts of a few hundred femtoseconds, could not tolerate (model bench
development runs, decks not kept).

**Cause.** Bypass skips a device's evaluation while its terminal voltages move less than
the tolerance, so the ring's small-signal state is updated late on each step.

**Fix.** `bypass=0` in the options every bench deck uses (`benches/spice.py`). In the loop
deck it costs about 4 % of run time.
