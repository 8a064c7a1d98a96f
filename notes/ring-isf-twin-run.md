# bench: the ring's ISF read against an unkicked twin run

**What failed.** The noise benches read the ring's impulse sensitivity function (ISF) by
kicking the running ring with 1 fC pulses at xvco.o1p, xvco.o2p and rp (`measure_isf` in
benches/noise.py). The ring's symmetry makes the ISF's mean the same at all three nodes, and a
small DC current into each node gives that mean directly. At tt, 125 C, band 11 on the drawn
VCO (design review RD-8) the fitted means read -6.5, +7.3 and -7.3e12 rad/C, while a 10 uA
DC current gave +7.2 to +8.0e11 rad/C at every node. The ISF's mean sets how the ring's
flicker noise turns into phase noise, so the ring's jitter share was far too large:
`jitter_ring_ps` read 34.8 ps at tt, 125 C in the clean-clone `.ci/run` of 9cab1ad.

**Cause.** The kicks started 25 ns after the ring's operating point, while its bias lines
were still settling (notes/ring-start-settling.md), and the period drifted from 991.6 to
994.5 ps during the run. Each kick was read from a smooth fit of the kicked run's own
edges, so part of the drift went into the kick offsets. The kicks were placed from the
band's estimated frequency and did not cover a whole cycle.

**Fix.** The ISF is now read against a twin run, which is the same deck without the kick
sources, with the same fixed step and stop time. Both runs start from the operating point
and are left alone for 80 ns (`ISF_SETTLE`). The twin runs first, and its period over
12 whole cycles after 80 ns places the kicks, seven at each node and spread over a whole
cycle, three cycles apart. Each kick's shift is the change in the mean difference between
the kicked edges and the twin's edges, with the first edge after the kick left out. The
drift is common to both runs and cancels, so no drift model is fitted. The reading is the
pure function `kick_shifts` (edges in, shifts and phases out), and `kick_plan` places the
kicks from the twin's edges. Both are covered by tests/test_isf_twin.py.

The frozen-cycle noise runs take their bias points from one cycle of the twin after 80 ns,
so they also see the settled bias.

## DC check

A third run pushes 10 uA into each kicked node for 8 cycles and pulls it out for 8 more,
with 8 idle cycles between windows, from 80 ns on at 100 steps a cycle. Each window's
period change gives the mean that the current implies, Gamma_mean = delta_omega / I, with
the kicks' sign convention (charge into the node). The average of the push and pull
figures is compared with the mean of the Fourier fit to that node's kicks. The bench fails
with both figures when they differ by more than a fifth of the ISF's rms at that node
(`DC_TOLERANCE`). A ratio cannot be used because the mean is small against the rms.

The check fails the old reading. The old bench, rerun by hand at band 11 on the same
netlist, read means of -1.67, +3.33 and -2.80e12 rad/C (rms 7.45, 8.49 and 4.48e12), and all
three nodes fail against the DC figures below. Every point that runs the ISF prints one line
a node with the figures, so you can see the check in the ring bench's phase-noise point and
in the model bench's noise bands.

## Figures

All runs are at tt, 125 C, 1.8 V on the drawn VCO at VMID. Band 11 was run by hand
(`measure_isf` on the header and netlist of a `signoff sim signoff/sicring.toml ring` run
folder). Bands 3 and 12 come from
`signoff sim signoff/sicring.toml model --corner tt --at temp=125 -j 2`. Figures are in
1e12 rad/C.

| band | ring | node | kicks' mean | ISF rms | DC push | DC pull | DC mean |
|------|------|------|-------------|---------|---------|---------|---------|
| 11 | 0.980 GHz | xvco.o1p | +0.810 | 5.91 | +0.816 | +0.869 | +0.842 |
| 11 | | xvco.o2p | +0.842 | 5.62 | +0.780 | +0.834 | +0.807 |
| 11 | | rp | +0.811 | 5.76 | +0.768 | +0.780 | +0.774 |
| 3 | 0.794 GHz | xvco.o1p | +0.806 | 6.64 | +0.848 | +0.913 | +0.881 |
| 3 | | xvco.o2p | +0.840 | 6.29 | +0.799 | +0.895 | +0.847 |
| 3 | | rp | +0.824 | 6.52 | +0.786 | +0.840 | +0.813 |
| 12 | 1.006 GHz | xvco.o1p | +0.783 | 5.88 | +0.798 | +0.847 | +0.822 |
| 12 | | xvco.o2p | +0.806 | 5.60 | +0.766 | +0.822 | +0.794 |
| 12 | | rp | +0.781 | 5.76 | +0.753 | +0.775 | +0.764 |

The three nodes' means agree to 5 % and each is within 0.08e12 rad/C of its DC figure,
which is at most 1.2 % of the rms. The kicks' shifts are 0.91 to 1.30 ps rms, and the kicked
edges spread 2.6 to 4.1 fs about them.

In the model run, `jitter_ring_ps` is 7.04 ps at the worst point (band 11 at 970 MHz),
against 34.8 ps before, and 6.50 to 8.39 ps over the bands in use. `jitter_ps` is then
56.58 ps, of which `jitter_bias_ps` is 53.61 ps and `jitter_tuning_ps` 16.61 ps. The row
is still missed, and the VCO's bias remains the main source.

## Run time

Each band that measures noise now adds a twin run and a DC run, and both ISF runs are longer
because of the 80 ns of settling. By hand at band 11 on two cores of their own, the twin took
82 s, the kicked run 81 s and the DC run 46 s, against 61 s for the old single ISF run. That
is about 150 s more per noise band. The model bench measures two bands side by side at each
point, and the ring bench measures one at each corner's own point. In the model run above, the
two noise bands shared two cores with the rest of the bench and took 607 and 626 s from the
bench's start, and the whole bench took 643 s.
