# ring: 2 % slow when the first count window opens after PDB

**What failed.** The ring bench's settling runs (`benches/settle.py`) place the VCO with its
bias block, divider and output buffer, raise PDB from low at the reset's band 0, switch to
band 8 64 reference cycles later and read the ring over one divided period around the first
count window's opening, 72 cycles after PDB at 62.5 MHz. In `signoff sim` of the ring bench
on f10ba8b (unlanded work, not in the history) at tt, 125 C, 1.80 V the ring ran at 905.62 MHz there against 925.39 MHz settled:
`settle_pct` 136.7 % of a count, against 25 %; at tt, -40 C, 1.80 V (c49c558 (unlanded work, not in the history)) 899.55 against
917.42 MHz, 124.6 %. The search's largest band switches from a settled band 8 met the row at
both points: -0.1 and -0.0 % of a count from 8 to 4, -0.2 and -0.3 % from 8 to 12, 128 ns
after the switch.

**Cause.** The ring's bias has not settled 1.15 us after PDB. The switch runs start from the
operating point and settle within about 100 ns, so the 0 to 8 switch in the start run is not
what is left: a development run at tt, 125 C, 1.71 V (same deck, not kept) read the ring
3.4 %, 2.5 % and 2.0 % under band 8's settled frequency 30, 85 and 140 ns after that switch,
still rising. The bias block's fast start opens 0.44 to 0.81 us after PDB, and the ring does
not run at all for the first 0.55 us of that run. With band 8 held from PDB on (the model
bench's start run, called by hand on the tt, 125 C, 1.80 V netlist of the sign-off run, not
kept) the ring read 7.9 %, 4.4 % and 2.05 % under its settled frequency 0.73, 0.95 and
1.16 us after PDB, -136.3 % of a count at the first window: the start alone leaves the
error, falling with a time constant of about 0.3 us.

**Fix.** Not in this netlist. The architecture asks for a fast start that settles the VCO's
bias lines well inside a microsecond, so that the ring is within a quarter count when the
first window opens; the settle row judges it at both temperatures at every corner.

**A side finding.** From the operating point the ring also drifts: band 8 at tt, 125 C,
1.71 V read 912.5 MHz over 3 to 40 ns and settled at 909.4 MHz after about 70 ns, 0.34 %
(22 % of a count) lower (development runs at 40 ps steps, not kept). The ring bench's
passes read their bands 3 to 30 ns after the operating point, so its band frequencies sit
near the early value. The settling runs therefore hold band 8 for 80 ns before a switch and
read every settled frequency over 32 cycles at the end of a hold, at the same step as the
reading it is compared with.
