# cp: the pulsed current into the filter is 8 to 42 % under nominal

**What failed.** Driven into the lf block instead of an ideal VCP, the pump's effective
currents (charge difference over a 400 ps net width, through the real PFD) fell well under
nominal at every corner. The pump bench (`python3 benches/run.py pump`, sign-off runs of
commit a44ee3c (unlanded work, not in the history)) printed `nominal_pct` of 32 and 38 % at tt, 35 and 42 % at ss, 33 and 35 % at ff, -40 and
125 C (worst at code 15, 0.40 V); code 6 gave 36 to 42 uA against 50 uA at tt. The same circuit with an ideal VCP (the old deck, development run
not kept) gave 47 to 51 uA. The netlist before this change loses about as much into the filter
(37 to 42 uA at tt, code 6, a development run not kept).

**Cause.** A net pulse raises VCP by I x t / C2 (about 35 mV for 20 fC on C2 = 0.56 pF) before
R1 carries the charge on to C1. The steered nodes follow VCP while they are switched to it,
and the idle side's node joins VCP at the reset pulse from VD, which the follower holds at the
earlier VCP. Each node's charge for that step is taken from the pump current and returned to
VD, not to the filter, so the pulsed gain falls by about (C(X) + C(Y)) / C2. A faster follower
removes only the second part: with an ideal follower the loss was 6 to 15 % (development run,
not kept). Wider switches make it worse: 40 um PMOS halves, which would hold the rest drop to
20 mV at 1.0 V, cost 40 to 60 %.

**State.** Not fixed. Steering through two cascodes from the legs' common drain, with the VCP
cascode's drain on VCP for good, removes the loss (zero-width charge 0.3 to 1.7 fC at tt in a
development run, not kept), but its off cascode's source floats and returns charge over
several cycles, which read as 17 to 21 % up/down mismatch in that run; it needs a cascode
gate drive that does not kick VBNC before it can replace the switches. The loop model now
measures the lower gain, so the bandwidth rows see it.

**Update.** The second attempt (notes/cp-second-attempt.md) steers at the cascodes' gates:
each leg group's common drain (SINK, SOURCE) sits under one of two gate-switched cascodes,
whichever is on, and never touches VCP. The cascode gate drive comes from buffered lines
(notes/cp-cascode-gate-lines.md), and the legs' common drain is held, not floating. The
pulsed current into the filter is now within the figures of that note.
