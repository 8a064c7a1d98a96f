# loop: VCTRL fell 0.3 V when HOLD was released

**What failed.** In the first loop bench, VCTRL fell from 0.706 V toward the bottom of the
window within a few nanoseconds of HOLD falling at tt, before any reference edge, and the
loop slipped a cycle before it locked. The same start on the present blocks (tt, band 5,
a deck not kept, built from the loop deck of `benches/loop.py` with the old reference)
gives 0.706 V at the release, 0.626 V 5 ns later and 0.419 V after 15 ns.

**Cause.** The old deck held REF low until its first edge, which came after the release.
During HOLD the divided clock kept setting the PFD's DN flip-flop, and with no reference
edge to reset it DN stayed high, so the pump sank its full current from the moment HOLD
steered it back to the filter.

**Fix.** The loop deck runs REF from the start, through a kit clock buffer from a source
with 100 ps edges, and releases HOLD 0.3 ns after a buffered REF edge, as the logic's
registered output does. The PFD then works normally during HOLD and holds no stale state at
the release. In the loop bench at tt (`benches/loop.py`, band 5, pump code 6) VCTRL now
rises from 0.707 V to 0.749 V in the first 4 ns, the expected move for a reference that
leads by an eighth of a period, and the run shows no cycle slip.
