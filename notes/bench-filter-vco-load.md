# bench: the filter deck's trimmed operating points fell back at tt with the VCO placed

**What failed.** The loop bench at tt on 3a17a31 stopped in its block measurements: the filter
deck, which placed the whole VCO on VCTRL with its ring held balanced, fell back to a transient
operating point in five of its trims and again in the patient retry (`signoff sim` of the loop
bench at tt, filter deck of that run, not kept). The same deck solved at ss.

**Cause.** The ring at its balanced point is an unstable equilibrium, and the deck solves four
operating points in a row while it trims the window source; at tt source stepping lost it.

**Fix.** The filter deck ends VCTRL in the VCO's level-control gate as a capacitor
(`VCTRL_LOAD` of benches/pump.py, the load the pump bench already uses) and leaves the ring
out. The filter's AC response at VCTRL sees only that gate.

**Not the whole cause.** In the clean-clone run of 77f41c2 the same deck, with the VCO left
out, fell back at ss, -40 C in its first try and in the patient retry, so the model bench
stopped there and bandwidth_min, bandwidth_max, peaking, lock and jitter gave no value at that
point (met at the other five). What the bias block and the idle pump do at that corner's
trimmed operating points is not found yet; the rows stand in signoff/pending.
