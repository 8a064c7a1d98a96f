# bench: the filter deck's trimmed operating points fell back at tt with the VCO placed

**What failed.** The loop bench at tt on 3a17a31 (unlanded work, not in the history) stopped in its block measurements: the filter
deck, which placed the whole VCO on VCTRL with its ring held balanced, fell back to a transient
operating point in five of its trims and again in the patient retry (`signoff sim` of the loop
bench at tt, filter deck of that run, not kept). The same deck solved at ss.

**Cause.** The ring at its balanced point is an unstable equilibrium, and the deck solves four
operating points in a row while it trims the window source; at tt source stepping lost it.

**Fix.** The filter deck ends VCTRL in the VCO's level-control gate as a capacitor
(`VCTRL_LOAD` of benches/pump.py, the load the pump bench already uses) and leaves the ring
out. The filter's AC response at VCTRL sees only that gate.

**Not the whole cause.** In a clean-clone run of that work (its commits are not in the
history) the same deck, with the VCO left out, fell back at ss, -40 C in its first try and in
the patient retry, so the model bench stopped there and bandwidth_min, bandwidth_max, peaking,
lock and jitter gave no value at that point (met at the other five). A hand run of the deck
alone at ss, -40 C, 1.71 V (the filter deck of benches/filter.py, called from a harness that is not kept) showed that the third of
its four trim operating points failed source stepping: the trim moves the window source by
10 mV to read the idle pump's output conductance, and at that point the bias block and the
idle pump did not follow. The trim also landed VCP 6.3 mV off its 0.70 V there.

**Second fix.** The window point now comes from a source behind a 1 GH inductor
(`window_path` in benches/pump.py), a short at DC and open from 10 kHz up, so each run
solves one operating point and VCP lands on 0.70 V exactly. The filter and pump-noise decks
share it. The same hand run then fitted the filter at ss, -40 C (R1 13.7 kohm, C1 36.0 pF,
fit error 0.02 %), and the pump-noise deck gave its three codes there.
