# bench: the bias-step sensitivity run cannot fit the servoed ring

**What failed.** On the second-cut VCO the model bench stopped in its sensitivity run at tt,
125 C, band 3: the edge fit's residual was 1846 fs against the bench's limit of 1 ps, so no
noise figure could be made (model bench by hand, commit b790f76). Letting the ring and its
servos settle for 25 ns instead of 3 ns before the first step left the residual at 1919 fs
(the same deck by hand, not kept).

**Cause.** The run pulls a small current from IBVCO, VBP and two tails in turn and fits
each window with a constant change of period. In the second cut VBP is the output of a
servo amplifier, and the tail and bank lines come from mirrors behind it, so a step moves
the ring's period and then the servo pulls it back within the window. The response is not
a step, and the fit's model of the run no longer holds.

**Fix.** The bench no longer steps a current into a servoed node. The noise benches
(benches/noise.py) now treat VBP and VTRI, the two servo outputs that set the ring, as
control lines. In the sensitivity run each line is forced by a source at its running value
and stepped by 2 mV, so its gain is the ring's own, in Hz/V, with no servo behind it. The
tails are still stepped with a current. The lines' noise is then taken as an open-circuit
voltage, with the ring and its tails held at their cycle's bias points and the servos
running, through a behavioural source whose voltage is the two gains times the two lines.
Its per-device parts split it into the level control with the triode line and the rest of
the bias and band bank. IBVCO is no longer held, so its noise reaches the ring through the
lines and the tails.

With this run at tt, 125 C, band 3 (benches/noise.py by hand on commit 2c96366 of the model
branch, not kept) the edge fit passes and gives -616 MHz/V for VBP and -498 MHz/V for VTRI.
At 1 MHz the ring's own noise is -92.0 dBc/Hz, its tails -101.7, the bias and band bank
-76.0 and the level control -87.8. The model bench at tt, 125 C then printed jitter for the
first time on this VCO (55.4 ps, of which 53.3 ps is the bias and band bank).
