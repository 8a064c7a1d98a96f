# Tuning step: the fit misses on the drawn ring when cold

**What failed.** In the clean-clone `.ci/run` of 9cab1ad the model bench stopped at ss, -40 C
and at tt, -40 C with "tuning step: the fit misses by 5.6 % of the step" and "3.2 %", against
the bench's own 3 % (`benches/tuning.py`), so bandwidth_min, bandwidth_max, peaking, lock and
jitter got no value at those two points. The four other model points and the loop bench at
tt, ss and ff fitted (the loop bench's step at ss within 2.42 %).

**Cause, as far as it was read.** The unstepped twin run (notes/tuning-step-start-drift.md)
does remove the start drift: at ss, -40 C the still run holds 878.4 MHz within 0.1 MHz from
40 ns on. What is left is the stepped run's own cycle-to-cycle pattern, about +-0.15 MHz
(2 % of the 7 MHz step) just after the step and 0.07 MHz rms after 150 ns, against a
sawtooth of 0.1 MHz in the still run, which looks like the beat of a fixed time step
(50 steps a cycle) against the ring's period; the two runs' beats differ once their
frequencies do, so the difference keeps it. Read from the run folder's tuning.raw and
tuning_still.raw of that run; the misfit's share from the fit model itself (a direct part,
three fast poles and one slow) was not separated.

**Not fixed yet.** The bench's 3 % stays as it is. The rows stand in `signoff/pending` with
the four points' figures. Next to try: more time steps a cycle in the step runs, or the
frequency read over whole ring cycles fitted to the edge times rather than cycle by cycle.
