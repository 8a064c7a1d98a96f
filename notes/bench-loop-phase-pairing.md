# loop bench: the settled phase read one reference period

What: the first behavioural loop printed a settled phase of 15998 ps, one period of 62.5 MHz
less 2 ps.

Cause: REF and DIV edges after the loop closed were paired by their order, and the first DIV
edge after HOLD fell could come before the first REF edge, so every DIV edge was matched with
the REF edge a period earlier.

Fix: each REF edge is paired with the DIV edge nearest it, so the phase error lies within half
a period either way; the behavioural loop then settled at -1.3 ps, and the transistor loop at
tt starts from +1.8 ns, the intended eighth of a period (doc/plots/lock_tt.png).
