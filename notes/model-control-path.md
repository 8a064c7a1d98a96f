# model: the ring's control path lags, and the model left it out

**What failed.** model_agreement missed its 20 % at every corner in the sign-off run of
21b7937: 33.2 % at tt, 24.7 % at ss and 34.7 % at ff. The transistor loop's first excursion
after the close was 25 to 55 % larger than the model's (benches/loop.py, phase.csv of each
corner's run).

**Cause.** The model took the ring's frequency to follow VCTRL at once. A 10 mV step of
VCTRL at VMID on the running ring (tt, 125 C, band 3; deck not kept) moves the frequency
8 % of the way at once, through the tuning share of the tail, and the rest late: 16 % of the
step at 10 ns, 34 % at 20 ns, 83 % at 50 ns and 99 % at 100 ns. VTRI lags and the tuning
tail line does not. The triode servo and the level control's output mirror set the lag
(notes/vco-tuning-path.md follows the circuit side). At a crossover of 2 to 4 MHz this costs
25 to 45 degrees of phase.

**Fix.** The model bench now steps VCTRL by 20 mV at VMID on the band in the middle of
those in use (benches/tuning.py) and fits the ring's per-cycle frequency with a direct share
and a chain of three poles. The sampled loop, the time-domain loop and the noise transfers
carry that chain (model/zdomain.py, model/loop.py). Fitted on the three loop corners' bands
of the run above (benches/tuning.py by hand, not kept), the chain was 11.2, 7.5 and 7.5 ns at
tt (band 12), 19.2, 13.0 and 7.3 ns with 10 % direct at ss (band 15), and 10.0, 4.5 and
4.5 ns at ff (band 7), each within 1.5 % of the step. With these, the model's trajectory from
the same starts as the transistor runs of 21b7937 gives step_err_pct 19.1 at tt, 5.9 at ss
and 30.7 at ff, against 33.2, 24.7 and 34.7 before. The remaining miss at ff is not
explained yet. The circuit is still too slow for the loop, so the bandwidth, peaking and
phase margin that the model prints now include the lag.
