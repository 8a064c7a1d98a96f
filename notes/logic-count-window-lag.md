# logic: the search's count window opened 5.5 cycles after a band change

**What failed.** Each trial of the band search waited 8 cycles after its band change and
then took the divided-clock count as the window's start. That count was sampled on REF's
falling edge 2.5 cycles earlier, so the first divided edge the window counted came 5.52 to
6.50 cycles after the change, not 8 (the logic bench's window check on the RTL of cc68b8b,
14 cases, in a copy with a probe added, not kept). The model's search waited the full 8
cycles and took the ring as settled the instant the band switched.

**Cause.** The count crosses into the reference domain through a Gray counter, a two-flop
synchroniser on the falling edge and a register on the rising edge; the wait did not
include that lag.

**Fix.** The search reads the count 3 cycles after the 8-cycle wait (`LAG_CYCLES`), so its
first sample falls on the first falling edge at least 8 cycles after the change (8.5
cycles). A trial is now 75 cycles (8.5 to the window, 64 counted, 2.5 to the reading), and
the search of five trials takes 375 cycles. The model's search opens its windows at the
same 8.5 cycles and runs 75-cycle trials; a unit test reads both figures from the RTL. The
model and the logic bench's plant now take the ring's settling after a band switch and
after PDB from the parameter file when it gives them (`vco.settle`, `vco.start`).

**Cases.** The logic bench checks every search window's first counted edge against its
band change, in every case; in `signoff sim` of the logic bench on 5010aa8 (unlanded work, not in the history) it came 8.50 to
9.99 cycles after the change in all 31 cases. `band_settles_slowly` has a ring that keeps
its old band's frequency for 7 cycles after each switch; it closes on band 7, as the
model's search does. On a copy with the wait cut to one cycle (not kept) every case fails
the window check (first counted edge 1.51 to 3.01 cycles), and `band_settles_slowly`
closes on band 8.
