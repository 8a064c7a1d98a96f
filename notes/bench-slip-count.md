# bench: the slip counter read a phase error crossing zero as a slip

**What failed.** After the close was mended (notes/pfd-close-pairing.md) the loop bench at tt
still printed `slips = 1`, though its phase error went smoothly from +2.0 ns through zero to
-0.09 ns and never left half a period (loop bench at tt, `make loop CORNER=tt`).

**Cause.** `slips()` in `benches/loop.py` counted the DIV edges before each REF edge. A
DIV edge that moves from just after its REF edge to just before it adds one to that count
without any cycle being lost, so every start with DIV late and a locked phase near zero
counted as a slip.

**Fix.** DIV edges are counted up to half a period after each REF edge, so the count only
changes when the phase error passes half a period. The unit test (`tests/test_benches.py`)
now has a phase error that crosses zero and back (no slip) and one that drifts past a whole
period (one slip). The same tt run reads 0.
