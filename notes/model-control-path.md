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
those in use (benches/tuning.py) and fits the ring's per-cycle frequency over 400 ns with a
direct share, a fast branch of three poles and a slow branch of one. A chain alone missed
the ff, -40 C point by 4.2 % of the step, where 36 % of the response arrived through a pole
of a few hundred nanoseconds. That run's operating point had fallen back to a
pseudo-transient (notes/bench-op-fallback.md), and with the fallback mended the slow branch
carries only 1 to 2 % of the step in the sign-off run named in the README; the form is kept
because it fits both. The sampled loop, the time-domain loop and the noise
transfers carry the fitted path (model/zdomain.py, model/loop.py).

Fitted on the bands that the three loop corners lock on in the run above (benches/tuning.py
by hand, not kept), the fast branch is 9.7, 8.1 and 8.2 ns at tt (band 12, 97 % of the
step), 18.5, 10.9 and 10.9 ns at ss (band 15, 84 %, with 9 % direct) and 8.5, 5.4 and 4.8 ns
at ff (band 7, 98 %), each fit within 1.4 % of the step. With these, the model's trajectory
from the same starts as the transistor runs of 21b7937 gives step_err_pct 16.5 at tt, 6.0 at
ss and 30.4 at ff, against 33.2, 24.7 and 34.7 before. The remaining miss at ff is not
explained yet. The circuit is still too slow for the loop, so the bandwidth, peaking and
phase margin that the model prints now include the lag.

With the VCO's fast tuning path (notes/vco-tuning-path.md), whose fitted fast branch is three
poles of 0.9 to 1.9 ns at every corner and temperature end (96 to 99 % of the step), the sign-off run named in the README gives step_err_pct
2.3 % at tt, 3.8 % at ss and 3.8 % at ff, against the limit of 20 %.
