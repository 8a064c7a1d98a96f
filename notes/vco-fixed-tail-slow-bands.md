# vco: a fixed tail slowed the low bands cold

**What failed.** Attempt 3 of the second cut first tried a tail that does not switch with the
band: 27 units in every band (the count of the top band), so that no tail unit moves with a
band bit. At tt and ff the low and middle bands then ran far slower cold than hot. At tt,
band 8 at 0.70 V gave 582 and 547 MHz at -40 C (1.71 and 1.89 V) against 927 and 946 MHz at
125 C, and band 0 at -40 C gave no frequency the deck could read. At ff, band 7 gave 612 and
478 MHz cold against 1012 and 1055 MHz hot. The swing of band 0 reached 0.55 V (development
decks with the ring's real loads, not kept).

**Cause.** With the whole tail in the low bands the swing is up to twice that of the top
band. The bank units are then driven far past the 0.30 V over which their servo sets the
chord conductance, they carry a limited current instead of acting as a conductance, and the
ring runs in the charge-over-current regime that the first cut met. Cold, where the
constant-gm share of the tail is smallest, the delay grows the most.

**Fix.** The tail units switch with the bank bits again, so the swing stays at 0.25 to
0.30 V in every band.
