# ci: the ring's runs at each corner's own point simulated every band's window edges

**What failed.** Nothing failed, but the run's last minutes were longer than they need be. In
the clean-clone `.ci/run` of f0a42a6 (82.9 minutes on 8 cores) the ring bench's runs at the
corners' own points (folders tt, ss and ff of the run) started 61 minutes in, ended with the
pump bench 72 to 74 minutes in, and only the faults' reruns came after them. Each of them ran
the window edges of all 16 bands (32 ring runs, 150 s at tt) although the rows that ask for
them there, ring_phase_noise and sizing_estimate, read band 0's edges and the band nearest
1 GHz alone; the range rows read every band at the temperature and supply extremes.

**Cause.** `bench_ring` ran the same edge pass at every point and left out only the drift and
divider runs where no row reads them.

**Fix.** At a run whose folder names no condition (the sign-off's run at a corner's own
point) the edge pass runs band 0 and the band nearest 1 GHz at 0.40 and 1.00 V, four ring runs
in place of 32, and the bench prints no range figures there; a hand run (`make bench`) still
runs every band, and the tuning plot takes the runs that wrote every band's curve. Each ring
point is simulated from its own operating point, so the points kept give the same figures.
`signoff sim` of the ring bench at tt on 16fd007: the own point's edge pass took 38 s (150 s
in the run of f0a42a6, on a less loaded machine), and extracted_ratio 0.7751,
estimate_err_pct 140.06 and pn_1mhz_dbc -73.03 are the run's figures to the last digit, as
are the four extreme points' range figures.
