# ci: the twin-run ISF took the sign-off past 60 minutes

**What failed.** With the ring's ISF read against an unkicked twin and checked by a DC run
(notes/ring-isf-twin-run.md), the clean-clone `.ci/run` of f03948d took 60.6 minutes
(3635 s) on 8 cores with nothing else running, over the 60 minutes that the project holds
CI to. The main configuration's rows took 2897 s there, against 2344 s on 91f2fc5.

**Cause.** Each noise band now runs the twin, the kicked run and the DC run, about 150 s of
simulation more than the single kicked run before, and the sign-off runs fifteen such bands
(two at each of six model points, one at each ring corner's own point). The machine is busy
throughout the main configuration's rows, so the added work adds to the wall time almost in
full. Its run folder (the commands' logs of that run) also shows where the cores stood idle:
the main rows' last four minutes ran on one to four of the eight cores (the model at tt
started last and ran alone at the end), its three faults' reruns then ran on three, the
VCO's configuration after them ran twelve points in two waves (the second on four cores),
and the unit tests ran on one.

**A fix that would not have served.** Moving the DC windows into the twin run, after the
last kicked edge that the reading uses, saves the DC run's own start (80 ns at 100 steps a
cycle, about 8000 steps) but runs its 104 cycles of windows at the twin's 200 steps a cycle
instead of 100 (20800 steps against 10400). The twin would grow by more than the DC run
costs, so it was not made.

**Fix.** `make test` runs the two configurations and the unit tests side by side, each with
its own log printed whole at the end, so that the VCO's configuration and the tests fill the
cores that the main run leaves idle. The checks and every bench are unchanged. The
clean-clone `.ci/run` of 7704974, the commit with this change, took 57.6 minutes (3456 s)
with the same figures; its main configuration's rows took 3115 s, longer than before because
the other two jobs shared the cores with them.
