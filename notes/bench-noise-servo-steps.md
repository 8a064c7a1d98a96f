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

**Fix.** Not made. The sensitivity of a servoed node has to be taken from its own
small-signal response (the servo's loop gain in `.noise` and `.ac`), or the step window has
to fit a settling response. Until then the model bench prints its loop figures without the
noise section and says why jitter is not printed, and the ring bench leaves pn_1mhz_dbc out
the same way; jitter stands in `signoff/pending`.
