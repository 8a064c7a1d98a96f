# ring bench: "timestep too small" at the very end of a run

What: the ring bench's second session at tt stopped with "Timestep too small; time =
2.41e-08, timestep = 2.5e-23" at a bias PNP's collector node; 2.41e-08 s was the stop time of
the runs that failed, exactly 1205 steps of 20 ps.

Cause: with a stop time that is a whole number of maximum steps, ngspice can arrive a rounding
error short of it and try a last step of 1e-23 s, which the PNP's internal node refuses.

Fix: every run stops half a step past a whole number of steps (ring runs), or 10 ps past it
(loop and alignment runs). The same deck then ran to the end at every point.
