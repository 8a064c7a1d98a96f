# make: a missed row stopped make model before its plot

**What failed.** `make model CORNER=tt` on a clean clone of 54c6558 printed the model's
figures and rows, then stopped with make's error before it copied the phase-noise plots to
`doc/plots/`; the plots stayed in the run folders only.

**Cause.** `signoff sim` exits 1 when a row it prints is missed, and jitter (55.6 ps at tt,
125 C, against 12) is missed. The target ran the copy as a second recipe line, which make
skips after a failing one. The same held for `make bench BLOCK=ring` at a corner where a
ring row is missed (ff: search_reach) and for `make loop`. Before the PFD noise deck was
mended, jitter was not printed at tt, 125 C, so no row of that target was missed.

**Fix.** The Makefile's bench, loop and model targets keep the sign-off command's status,
write their plots, then exit with that status and a line that says a row is missed or a run
failed. A missed row still ends the target non-zero; the README says so.
