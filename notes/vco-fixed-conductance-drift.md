# vco: a resistor-defined load conductance left a 36 % temperature drift

**What failed.** The second cut's first form set every bank unit's conductance by a servo
(two replicas of the unit at VBP, whose currents differ by a known amount across a known
voltage, so the chord conductance is a current over a voltage from VMID and a resistor).
The tail followed the same current, so the swing held at 0.20 V. The ring bench at tt still
gave drift_max_pct 18 to 40 % (the ring bench at tt on this uncommitted first form; the
run is not kept): band 0 at VMID ran
1064 MHz at -40 C against 781 MHz at 125 C, both at 1.71 V. The supply moved it only 3 %.

**Cause.** At a fixed replica conductance the ring itself runs about 25 % faster cold than
hot (the replica's conductance moved 9 % with the resistor, the ring 36 %). Making the
replica chord nearly a tangent at the ring's common mode (current split 1.2:0.8 instead of
1.5:0.5) left the drift at 37 %, so the error is not in the chord. It comes from the ring,
whose delay is not the load's RC alone at this swing and these device sizes.

**Fix.** The replica's larger current and the tail unit current take 55 % of their value
from the constant-gm current IB (which rises about 1.9 times from -40 to 125 C) and 45 %
from VMID over a resistor. The replica's smaller current stays on VMID. The conductance then
rises with temperature as the ring needs, and the tail keeps the swing. Band 8 moved 2.5 %
at tt, 1.8 % at ss and 4.8 % at ff over the four extremes (development decks, not kept).
