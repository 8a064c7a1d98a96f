# vco: first ring did not oscillate (wiring slip)

**What failed.** The first ring did not oscillate; the operating point showed the first cell's
tail node at ground and its outputs at VDD.

**Cause.** The first cell's inputs were named after internal nodes of a third cell
(`o3p`/`o3n`), while the third cell drives `OUTP`/`OUTN`, so the first pair's gates floated.

**Fix.** The first cell takes `OUTN`/`OUTP` (crossed, for the odd inversion). The operating
point then showed all three cells biased alike. The generator now names every ring node from
one table, so a cell's inputs are always the previous cell's outputs.
