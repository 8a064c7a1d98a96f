# div16: double toggling at slow input edges

**What.** The first version (one CML input buffer, gain about 1.5, into the
first divide-by-2) divided 0.8 to 3.0 GHz at tt, 27 C, 1.8 V, but at 0.4 GHz
and below (0.3 V single-ended sine, the worst-case ring swing) DIV periods of
1.5 to 3.4 input periods appeared instead of 16 (deck not kept, tt).

**Cause.** At 0.4 GHz the buffered clock crossed its ±0.2 V switching region
in about 0.2 ns. For that time both clock pairs of the first stage were half
on, so master and slave were transparent together; the inverting loop through
them ran at its own speed and the stage toggled twice in one input half
period (stage-1 output seen flipping twice, deck not kept).

**Fix.** A second CML gain stage in the input buffer (200 uA then 300 uA; gain
about 4 in total, limited to the full 0.5 V swing), so the first stage's clock
edge is sharp at the lowest input frequency. Cost 0.2 mA and about 60 ps of
delay; the input pair stayed at 4 um a side. After the fix: divides 0.2 to
4.0 GHz at tt, 27 C, 1.8 V (deck not kept).

The same double toggling came back at 0.2 to 0.3 GHz at 125 C (ff and tt);
a 100 uA cross-coupled pair across the second buffer stage (hysteresis)
removed it: the divider then divides 0.2 to 5.0 GHz at all 13 points run
(deck not kept).
