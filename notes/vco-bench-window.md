# vco: bench window too short for the slow bands

**What failed.** The band sweep reported bands 0 to 2 as not oscillating at tt, 27 C (deck not
kept) although their swing was about 1 V.

**Cause.** The frequency was taken from the 1st and 6th rising zero crossings after 9 ns of a
20 ns transient: five periods need 11 ns, so anything below about 450 MHz failed the measure,
and a failed measure was read as a stopped ring.

**Fix.** The bench takes the 1st and 4th crossings after 6 ns (down to about 215 MHz), and a
point counts as stopped only when the swing is below 0.1 V or the measure fails; slow points
are reported with their frequency.
