# bench: a filtered bias node starts off its DC value

**What failed.** A ring deck at tt, -40 C, 1.71 V put band 8 at 844.5 MHz at 0.70 V, below
band 7 at 867.5 MHz (development form of attempt 3, deck with the ring's real loads, not
kept). The operating point of the band 8 run left PBF, the gate of the bias block's IBVCO
device behind its 1 M filter resistor, at 0.411 V while PB at the other end sat at 0.399 V.
The band 7 run had both at 0.399 V. The IB pin of the VCO then sat at 0.713 V instead of
0.724 V, and the ring ran about 5 % slow. A 500 k RC filter tried on the VCO's own copy of
IB behaved the same way at ff, -40 C, 1.71 V: the filtered gate line started 8 mV away from
the diode it was tied to (0.284 V against 0.276 V). The ring bench run of attempt 3
(notes/vco-second-cut.md) shows such steps at tt, -40 C, 1.89 V and ss, -40 C, 1.71 V, and
decks of those bands put PBF 13 and 14 mV above PB.

**Cause.** Both nodes carry no DC current. They only reach gates, a MIM capacitor (whose kit
model has no DC path) and a long res_high_po resistor, whose kit model is a resistor with a
voltage-dependent expression. Whichever band a run starts from, the operating point can
leave such a node several millivolts from its DC value, and a transient of 20 to 100 ns
does not move a node whose time constant is microseconds. The ring bench computes a new
operating point at each point, so each point carries its own IBVCO error, and bands can
step out of order or seem to drift with temperature and supply. This is the same offset as
in notes/vco-start-drift.md. Why the solver left it there was found afterwards: those runs'
operating points had fallen back to a 10 us pseudo-transient (notes/bench-op-fallback.md).

**Fix.** The VCO does not filter its copy of IB. The benches now give source stepping 2000
iterations a step and fail any run whose operating point falls back (benches/spice.py), so
every band starts from its DC solution with PBF on PB.
