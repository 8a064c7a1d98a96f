# Tuning step: the fit missed on the drawn ring when cold

**What failed.** In the clean-clone `.ci/run` of 9cab1ad the model bench stopped at ss, -40 C
and at tt, -40 C with "tuning step: the fit misses by 5.6 % of the step" and "3.2 %", against
the bench's own 3 % (`benches/tuning.py`), so bandwidth_min, bandwidth_max, peaking, lock and
jitter got no value at those two points. The four other model points and the loop bench at
tt, ss and ff fitted.

**Cause.** The control path rings when cold. Read from the stepped and unstepped runs of the
model bench at ss, -40 C on 91f2fc5 (`signoff sim signoff/sicring.toml model --corner ss --at
temp=-40`, band 11, a 20 mV step), the ring's frequency change against its twin rises to
9.65 MHz 11 ns after the step, falls to 6.11 MHz at 19 ns and settles at 7.02 MHz: a 38 %
overshoot with a period of about 20 ns, from the triode servo's loop. The fit's form (a direct
share, three real poles and a slow pole, all shares positive) can't overshoot, so the first
20 ns of the response carried most of the misfit (14 % rms there, under 1 % after 40 ns). A
second, smaller part came from reading the frequency cycle by cycle: the stepped run's
per-cycle frequency alternates by about 0.15 MHz (2 % of the step) from one cycle to the next,
the beat of the fixed time step against the ring's period.

**Fix.** The control path's fast branch now has a second-order section ahead of its pole (a
natural frequency and a damping, with damping from 0.1 to 3, so an overdamped section gives the
old real poles), in the fit, in the model (`model/zdomain.py` and `model/loop.py`) and in the
loop bench's behavioural ring (a series R and L into 1 pF). The step is read from the edge
times: the cycles gained on the unstepped twin at each edge, as a mean frequency over every two
whole cycles, against the fitted response's mean over the same time. On the same two runs the
fit now misses by 1.44 % (5.6 % before), with a 52.8 MHz section of damping 0.29 and a 1.5 ns
pole carrying 96.5 % and a 78 ns pole 3.4 %; reading cycle by cycle with the new form gives
1.66 %. The bench's 3 % is unchanged. Known-answer tests in `tests/test_model_benches.py`
(a ringing path recovered from synthetic edge pairs, a three-pole path, an undamped swing and
garbled edges that must fail) and `tests/test_model.py` (the ringing section in the time-domain
filter and the sampled loop) cover it.

With the fix the model bench at ss, -40 C (`signoff sim signoff/sicring.toml model --corner ss
--at temp=-40` on the working copy of this change, before the degeneration resistor was
mended) gave bandwidth 2.39 to 3.06 MHz, peaking 1.29 dB, lock 14.08 us and jitter 77.2 ps.
