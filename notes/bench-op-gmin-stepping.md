# duty bench: one mismatch sample's operating point fell back twice

**What failed.** In the clean-clone `.ci/run` of aec435f the duty bench (benches/buf.py)
stopped at ff, -40 C, 1.89 V, mismatch sample 8: every point of its first ring session fell
back to ngspice's pseudo-transient, with 200 iterations a step and again with 2000. The
other 89 samples ran, and so did every other bench.

**Cause.** Source stepping, the supplies ramped up from zero, fails outright at this draw
of the bias block's mismatch, however many iterations each step gets. A copy of the failing
deck with dynamic gmin stepping ahead of source stepping solved every point at once, with
VMID at 0.7085 V, where the pseudo-transient had left it short at 0.6977 V (the 1 Mohm
filter node again, notes/bench-op-fallback.md). The copies were run from the CI run's folder
and are not kept.

**Fix.** benches/ring.py gives a point that falls back with 2000 iterations a step a third
run, with gmin stepping first (`gmin_first` in benches/spice.py). Gmin stepping can land the
bias block in its high state (notes/bench-bias-operating-point.md), so such a point fails
unless its VMID is within 50 mV of 0.70 V. `signoff sim` of the buf bench at ff with 8
samples then met duty at every sample, sample 8 at 50.218 % (48.801 to 50.412 % over the
eight); three of its ring sessions took the third run. Decks that solve a single point
through `ngspice()` alone keep the two tries, and still fail on a second fallback.
