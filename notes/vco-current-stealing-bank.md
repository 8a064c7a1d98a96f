# vco: a current-stealing band bank could not give the range with a usable swing

**What failed.** With the band units as saturated PMOS current sources that take load current
away from the triode and diode loads, the band code sped the ring up far less than it shrank
the swing. At tt, 27 C, 0.3 mA tails (sweep decks, not kept), bands 0 to 10 went from 1.10 to 1.75 GHz (1.6:1) while the swing fell from 0.38 to
0.13 V, and from band 12 up (bank current above about half the tail) the ring stopped.

**Cause.** A current source adds no conductance, so the load's small-signal RC barely changes;
only the swing falls, and once the bank supplies more than half the tail at the balance point
it is pushed into triode at VDD and the stage gain drops below two.

**Fix.** The bank units are biased from a saturated replica diode of the same device and
length, so each unit is a conductance set by the replica's overdrive (about sqrt(2 I beta)).
The band code then raises the load conductance; the range at tt went to about 3:1 with the
swing at the top band about 0.2 V (deck not kept).
