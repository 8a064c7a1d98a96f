# ci: the twin-run ISF took the sign-off past 60 minutes

**What failed.** With the ring's ISF read against an unkicked twin and checked by a DC run
(notes/ring-isf-twin-run.md), the clean-clone `.ci/run` of f03948d took 60.6 minutes
(3635 s) on 8 cores with nothing else running, over the 60 minutes that the project holds
CI to. The main configuration's rows took 2897 s there, against 2344 s on 91f2fc5.

**Cause.** Each noise band now runs the twin, the kicked run and the DC run, about 150 s of
simulation more than the single kicked run before, and the sign-off runs fifteen such bands
(two at each of six model points, one at each ring corner's own point). The machine is busy
throughout, so the added work adds to the wall time almost in full.

**Fix.** Not made yet. The DC windows can follow the kicks in the twin run, after the last
kicked edge that the reading uses, which saves the DC run's own start and settling; the
checks stay as they are.
