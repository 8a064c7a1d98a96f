# vco: second cut, recorded attempts

The second cut keeps the first cut's ring (three CML cells, PMOS loads made of a switched
bank, a triode pair and a diode clamp, and a degenerated low-Vt level control) and changes
what sets its frequency. Every bank unit's conductance is set by a servo instead of by a
fixed gate voltage. Two replicas of two units share the gate VBP. Their currents differ by a
known amount and their drains are held a known voltage apart, so the servo fixes the units'
chord conductance at a current over a voltage. The tail unit follows the same current, so
the swing holds. The triode pair is servoed the same way: one triode device, carrying a
multiple of the level control's output current, is held at the drain voltage that eight
bank units reach at a tail unit's share of current.

The currents come from two lines inside the VCO: VMID over a high_po resistor, and a copy
of the constant-gm IB. Their mix sets the temperature dependence, because the ring runs
about 25 % faster cold at a fixed replica conductance (notes/vco-fixed-conductance-drift.md).
A 300 k resistor from VDD into the smaller replica current cancels the remaining rise of
frequency with the supply (notes/vco-reference-supply.md).

Each attempt below was run with the ring bench (`signoff sim signoff/sicring.toml ring
--corner X`, benches/ring.py) at tt, ss and ff, each at -40 and 125 C and 1.71 and 1.89 V.
The plain corner points are left out of the tables (ss and ff are the same as one of their
extremes). The bench does not print the gain of each band, so the spread per band below is
read from the twelve runs' tuning.csv files.

## Attempt 1

This is the design described above, with these values:

| item | value |
|---|---|
| input pair | nfet_01v8 100/0.18 um, 20 fingers |
| tail | 12 base units + 1, 2, 4, 8 switched units of 18 uA at 27 C (nfet_01v8 2/1 um each), plus the tuning share |
| bank | 12 always-on + 15 switched pfet_01v8_lvt units of 0.6/0.7 um a side |
| triode pair | pfet_01v8_lvt 8/0.7 um, 8 fingers |
| diode clamp | pfet_01v8 0.42/0.5 um |
| replica currents | 19.5 uA (45 % VMID/R, 55 % IB) and 6.5 uA (VMID/R) held 0.30 V apart |
| tail unit current | 18 uA (45 % VMID/R, 55 % IB) |
| level control | pfet_01v8_lvt pair 40/0.5 um, 20 uA tails (70 % VMID/R, 30 % IB), 33 k of high_po between the sources, output mirrored 5.6 times into the triode replica |
| wire load | 75 fF on every ring node |

The ring bench's figures (ring bench on ip/vco.spice of commit 2d7c3c2):

| corner, point | f_low_mhz | f_high_mhz | overlap_min_pct | search_margin_pct | drift_max_pct | swing_min_v | kvco_min_mhz_v | kvco_max_mhz_v | div_errors | i_vco_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.71 V | 574.54 | 1182.3 | 75.419 | 5.117 | 6.595 | 0.2452 | 424.24 | 512.63 | 0 | 2.0139 |
| tt, -40 C, 1.89 V | 580.13 | 1205.1 | 90.325 | 5.791 | 6.106 | 0.2582 | 443.27 | 448.67 | 0 | 2.0495 |
| tt, 125 C, 1.71 V | 625.76 | 1157.1 | 82.012 | 1.354 | 4.301 | 0.2703 | 238.24 | 255.51 | 0 | 2.5392 |
| tt, 125 C, 1.89 V | 639.39 | 1183.8 | 81.443 | 0.339 | 6.264 | 0.266 | 241.77 | 259.35 | 0 | 2.5956 |
| ss, -40 C, 1.71 V | 530.51 | 1075.6 | 89.592 | 6.17 | 3.277 | 0.239 | 377.43 | 383.43 | 0 | 1.9044 |
| ss, -40 C, 1.89 V | 536.26 | 1104.4 | 90.298 | 7.423 | 1.882 | 0.2504 | 408.21 | 414.21 | 0 | 1.982 |
| ss, 125 C, 1.71 V | 566.24 | 1062.8 | 83.352 | 2.413 | 1.815 | 0.2696 | 231.72 | 250.48 | 0 | 2.398 |
| ss, 125 C, 1.89 V | 574.5 | 1080.7 | 83.151 | 1.766 | 3.379 | 0.2696 | 233.53 | 253.59 | 0 | 2.4966 |
| ff, -40 C, 1.71 V | 619.05 | 1338.1 | 74.576 | 0.324 | 7.69 | 0.2525 | 406.15 | 532.84 | 0 | 2.0964 |
| ff, -40 C, 1.89 V | 624.55 | 1360 | 75.492 | 3.49 | 5.793 | 0.2671 | 425.11 | 550.6 | 0 | 2.1642 |
| ff, 125 C, 1.71 V | 714.23 | 1289.3 | 78.943 | -1.693 | 4.476 | 0.2671 | 241.83 | 254.36 | 0 | 2.6008 |
| ff, 125 C, 1.89 V | 747.34 | 1346.7 | 77.756 | 0.149 | 6.154 | 0.2671 | 243.52 | 256.12 | 0 | 2.709 |

At tt (27 C, 1.80 V) the same run gave f_low_mhz 595.0, f_high_mhz 1180.9, drift_max_pct
4.989, kvco 351 to 363 MHz/V and i_vco_ma 2.244.

Every ring row is met at tt and ss. At ff, 125 C, 1.71 V search_reach is missed
(search_margin_pct -1.693). Of the design targets, the drift of 4 % is missed at tt and ff
(4.3 to 7.7 %), the swing of 0.25 V at ss, -40 C, 1.71 V (0.239 V), and the gain within 1.5:1
per band. The gain of each band over the twelve points spreads from 1.88:1 (band 9, 237 to
445 MHz/V) to 2.43:1 (band 13, 229 to 558 MHz/V). It is least at ff, 125 C, 1.89 V and
largest at the cold points, where some bands step out of order (below) and their window
edges move with them. The pre-layout range target of 0.68 to 1.25 GHz is
missed at ss (band 15 reaches 1062.8 MHz) and at ff (band 0 starts at 747.3 MHz).

What limits it:

- The gain falls hot to about 0.55 of its cold value. The tuning current is the level
  control's output, which its degeneration resistor fixes, while the bank conductance is
  made to rise about 36 % from -40 to 125 C to hold the frequency. The relative tuning,
  and with it the reach from VMID, is smallest hot, and search_reach is missed at ff,
  125 C, 1.71 V where the drift is also large.
- At cold points some bands run 1 to 3 % slower than the band below them (ff, -40 C,
  1.71 V: band 8 settles at 1012 ps against 999 ps for band 7). The tail units switch with
  the bank bits through series switches, and cold the ring's delay depends on its swing as
  well as on the load conductance, as in notes/vco-tail-switch-nonmonotonic.md. The bench
  compares each band across points, so these steps count as drift.
- The rise of frequency with the supply differs between corners and temperatures (0.1 %
  at tt cold, 4.9 % at ff hot, band 8), because the VCO's copy of IB rises 9 % at ff, 125 C.
  A fixed feed from VDD cancels one value of it.

What the next attempt would change: a cascoded copy of IB (or a temperature share taken
from the bandgap's own PTAT branch, which does not move with the supply); tail units that
do not switch with the bank, with the swing held by a tail servo instead; and a tuning
current taken from the same mixed line as the bank, so that the relative tuning stays flat
over temperature.

## Attempt 2

Development runs of band 8 at tt showed the gain spread coming from the triode servo's
reference (development decks, not kept). In attempt 1 the eight bank units of the triode
servo carried a tail unit's share, which rises with temperature, so the triode's
conductance stayed flat while the bank's rose. In attempt 2 they carry VMID/R only, so the
triode's share of the load scales with the bank's conductance and the relative tuning holds
over temperature. The triode then takes a larger share hot, so the constant-gm share of the
replica's larger current and of the tail unit falls from 55 to 33 %. Everything else is as
in attempt 1. In the development runs band 8's gain over the four extremes went from 1.7:1
to 1.3:1 at tt and 1.45:1 at ff.

The ring bench ran at tt only (ring bench on ip/vco.spice of commit 6a302ed). It was
stopped there, before ss and ff, because tt already missed divider_follows, so attempt 2 is
not a complete recorded attempt:

| corner, point | f_low_mhz | f_high_mhz | overlap_min_pct | search_margin_pct | drift_max_pct | swing_min_v | kvco_min_mhz_v | kvco_max_mhz_v | div_errors | i_vco_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.71 V | 542.16 | 1173.6 | 66.489 | 3.012 | 8.705 | 0.2756 | 338.48 | 366.52 | 1 | 2.0632 |
| tt, -40 C, 1.89 V | 542.27 | 1192.3 | 67.392 | 0.726 | 8.018 | 0.2861 | 302.6 | 454.07 | 0 | 2.1391 |
| tt, 125 C, 1.71 V | 628.72 | 1152.8 | 86.076 | 2.806 | 6.529 | 0.2576 | 286.26 | 303.29 | 0 | 2.3972 |
| tt, 125 C, 1.89 V | 644.54 | 1181.8 | 86.088 | 0.709 | 8.727 | 0.2681 | 295.96 | 310.86 | 0 | 2.441 |

At tt, -40 C, 1.71 V the divider missed band 0 with VCTRL at 0 V (ring at 465.7 MHz), and
more bands stepped out of order at the cold points than in attempt 1 (band 8 at 863.6 MHz
against band 7 at 884.2 MHz at VMID), which raised drift_max_pct to 6.5 to 8.7 %. The gain
within each point spread less (kvco 286 to 311 MHz/V hot against 238 to 259 in attempt 1).

## Attempt 3

Attempt 3 aims at the gain that falls hot and keeps attempt 1's switched tail. These items
differ from attempt 1:

| item | attempt 1 | attempt 3 |
|---|---|---|
| triode servo's eight bank units | a tail unit's share (mixed line) | 72 uA of VMID/R |
| level-control tails | 20 uA, 70 % VMID/R and 30 % IB | 20 uA of VMID/R |
| constant-gm share of replica A and of the tail unit line | 55 % | 42 % |
| degeneration | 33 k | 27 k |
| supply feed into replica B | 300 k | 240 k |

With the triode servo's reference and the level control's bias both on VMID/R, the
triode's share of the load at VMID and its change with VCTRL both scale with the bank's
conductance, so the relative tuning holds over temperature. Attempt 2 moved only the servo's
reference, and the triode's share then rose hot with the level control's IB share. The
smaller constant-gm share balances the temperature again, the 27 k raises the gain by about
a fifth so the reach covers more drift, and the 240 k feed takes out a little more of the
rise with the supply. In development decks at tt and ff (bands 0, 7, 8 and 15 at the four
extremes, decks not kept) the gain of each band spread 1.2:1 to 1.4:1 over the four points
of a corner, against 1.7:1 to 2.3:1 for attempt 1 in the same decks.

Three other changes were tried in development decks and dropped. A fixed tail slowed the
low bands cold (notes/vco-fixed-tail-slow-bands.md). An RC filter on the VCO's copy of IB
started off its DC value (notes/bench-filter-node-operating-point.md). Half of the triode
servo's reference on the mixed line, with the constant-gm share raised to 55 %, narrowed the
difference in temperature drift between band 0 and band 15 from about 8 % to about 2 %, but
brought the gain spread at tt and ff back to 1.4:1 to 1.65:1.

The figures below come from the ring bench on ip/vco.spice of commit 024ec31. The plain tt
point and three tt extremes come from `signoff sim signoff/sicring.toml ring --corner tt`.
Its fourth point (tt, -40 C, 1.71 V) did not finish within the sign-off command's 30 minutes
on a shared machine, so that point and the ss and ff points were run with the same bench by
hand (`python3 benches/run.py ring` with the sign-off run's header and cells file for each
point). The plain ss and ff points were not run. The hand run of tt, -40 C, 1.71 V was still
in its divider runs when the time for this attempt ran out, so that row has no figures.

| corner, point | f_low_mhz | f_high_mhz | overlap_min_pct | search_margin_pct | drift_max_pct | swing_min_v | kvco_min_mhz_v | kvco_max_mhz_v | div_errors | i_vco_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.71 V | not finished | not finished | not finished | not finished | not finished | not finished | not finished | not finished | not finished | not finished |
| tt, -40 C, 1.89 V | 550.342 | 1153.755 | 74.916 | -1.607 | 4.203 | 0.2853 | 284.12 | 448.72 | 0 | 2.1338 |
| tt, 125 C, 1.71 V | 564.123 | 1109.634 | 87.669 | 1.353 | 4.522 | 0.2530 | 312.68 | 335.07 | 0 | 2.3903 |
| tt, 125 C, 1.89 V | 574.079 | 1133.244 | 87.642 | 3.680 | 4.316 | 0.2645 | 322.55 | 345.02 | 0 | 2.4322 |
| ss, -40 C, 1.71 V | 474.505 | 1040.842 | 69.167 | -0.731 | 7.146 | 0.2741 | 314.28 | 332.07 | 0 | 1.8733 |
| ss, -40 C, 1.89 V | 514.056 | 1065.392 | 69.596 | -3.375 | 6.836 | 0.2821 | 245.52 | 361.88 | 0 | 1.9797 |
| ss, 125 C, 1.71 V | 509.825 | 1024.066 | 88.488 | -1.446 | 4.807 | 0.2440 | 309.79 | 323.97 | 0 | 2.1169 |
| ss, 125 C, 1.89 V | 515.380 | 1040.585 | 88.558 | -1.178 | 3.920 | 0.2554 | 318.14 | 334.33 | 0 | 2.1907 |
| ff, -40 C, 1.71 V | 611.848 | 1279.370 | 80.031 | 5.332 | 3.652 | 0.2819 | 409.69 | 468.72 | 0 | 2.1886 |
| ff, -40 C, 1.89 V | 592.385 | 1297.002 | 78.181 | 5.152 | 4.370 | 0.2780 | 422.69 | 439.62 | 0 | 2.2220 |
| ff, 125 C, 1.71 V | 647.560 | 1230.980 | 85.934 | -0.004 | 5.024 | 0.2604 | 321.00 | 340.41 | 0 | 2.4562 |
| ff, 125 C, 1.89 V | 672.556 | 1280.847 | 85.765 | 4.166 | 3.799 | 0.2701 | 334.31 | 354.11 | 0 | 2.5330 |

Over the eleven points run, fourteen bands keep their gain within 1.28:1 (band 1) to
1.47:1 (band 10), against 1.88:1 to 2.43:1 for attempt 1. Bands 4 and 13 spread 1.71:1 and
1.66:1 because one window edge of each reads low: band 4 at 1.00 V at ss, -40 C, 1.71 V
(766.8 MHz, below band 3 at 788.5 MHz) and band 13 at 1.00 V at ss, -40 C, 1.89 V
(966.7 MHz, below band 12 at 1008.0 MHz). At tt (27 C, 1.80 V) the sign-off run gave
f_low_mhz 554.2, f_high_mhz 1148.5, drift_max_pct 5.339, kvco 375 to 393 MHz/V and i_vco_ma
2.214. The bench printed pn_1mhz_dbc only where its noise runs passed: -78.29 dBc/Hz at tt,
-81.61 and -81.39 at tt, 125 C and -80.57 at ff, 125 C, 1.89 V. Elsewhere the sensitivity
run's edge fit left a residual of 1016 to 8065 fs (notes/bench-noise-servo-steps.md).

Attempt 3 meets range_low, range_high, band_overlap and divider_follows at every point run.
search_reach improves at ff, 125 C, 1.71 V (-0.004 % against -1.693 %) and at the ff cold
points, but it is now missed at points where attempt 1 meets it:

- ss, 125 C (-1.446 % at 1.71 V, -1.178 % at 1.89 V): the range is short at the top. At
  1.71 V band 15 reaches 1024.1 MHz at 1.00 V and runs 928.8 MHz at VMID, so a 1000 MHz
  target needs more than its reach once the drift of 4.6 % is added. Attempt 3 runs about
  3.5 % slower here than attempt 1, which the smaller constant-gm share and the stronger
  supply feed both cause.
- tt, -40 C, 1.89 V (-1.607 %) and ss, -40 C (-0.731 % at 1.71 V, -3.375 % at 1.89 V): single
  band runs step out of order (tt: band 8 at VMID at 839.1 MHz against band 7 at 862.5 MHz;
  ss, 1.71 V: band 15 at VMID at 907.2 MHz against band 14 at 942.1 MHz; ss, 1.89 V: band 13
  at 1.00 V as above). Decks of the first two, each band started from its own operating point
  (not kept), put the bias block's PBF 13 mV (tt, band 8) and 14 mV (ss, band 15) above PB and
  gave 839.4 and 904.5 MHz, while bands 7 and 14 started with PBF on PB and gave 863.5 and
  940.9 MHz (notes/bench-filter-node-operating-point.md). The third was not probed. Such
  steps count as drift and move the span that each band serves, and attempt 3's lower cold
  gain leaves less reach to absorb them than attempt 1's.

The drift over the four extremes of a corner still differs by band: in the development decks
band 0 ran about 4 % faster hot than cold and band 15 about 3 % slower, so no single mix
holds both within 4 %. The swing target is missed at ss, 125 C, 1.71 V (0.244 V).

## Operating points that fell back

The ring bench of attempts 1 to 3 started many band runs from a pseudo-transient instead of
a DC solution: source stepping ran out of its 50 iterations a step and ngspice fell back
without failing the run (notes/bench-op-fallback.md). Those bands started with the bias
block's IBVCO filter node millivolts off and ran a few percent slow for the whole of their
short run. In the sign-off run of 21b7937 every one of the ring bench's 15 runs has band runs
that fell back, worst at ff, -40 C, 1.89 V (12 of 16 bands in the VMID pass). The bands
that ran out of order cold, and part of the drift, were this, as the probes of attempt 3
above found for two of its bands. The benches now give source
stepping 2000 iterations a step and fail any run that falls back (benches/spice.py).

Attempt 1 again at ff with that fix (ring bench on ip/vco.spice of c18237b with the benches
of 403cfdd):

| corner, point | f_low_mhz | f_high_mhz | overlap_min_pct | search_margin_pct | drift_max_pct | swing_min_v | kvco_min_mhz_v | kvco_max_mhz_v | div_errors |
|---|---|---|---|---|---|---|---|---|---|
| ff, -40 C, 1.71 V | 646.82 | 1338.1 | 89.480 | 8.594 | 3.371 | 0.2524 | 471.72 | 478.20 | 0 |
| ff, -40 C, 1.89 V | 653.35 | 1360.0 | 89.455 | 8.589 | 3.744 | 0.2669 | 484.48 | 488.72 | 0 |
| ff, 125 C, 1.71 V | 714.23 | 1289.4 | 78.922 | -1.702 | 4.486 | 0.2666 | 241.85 | 254.36 | 0 |
| ff, 125 C, 1.89 V | 747.34 | 1346.7 | 77.758 | 1.833 | 4.258 | 0.2669 | 243.52 | 256.12 | 0 |

The cold points now have a margin of 8.6 % and a drift of 3.4 to 3.7 %. At the hot points
the fallbacks moved little (search_margin_pct -1.702 against -1.693 %), and what still
limits search_reach there is the gain falling hot.

## Where it stands

Attempt 1 is the design in ip/vco.spice, with a faster tuning path since
(notes/vco-tuning-path.md), which does not change its bands by more than 0.6 %. Attempt 3
misses search_reach at points where attempt 1 meets it, so ip/vco.spice was set back to
attempt 1; attempt 3's netlist stays in commit 024ec31. Its cold figures above were taken
before the operating-point fix, so its out-of-order bands there are not its own, while its
shortfall at the top of the range at ss, 125 C is. The sign-off run named in the README gives
attempt 1's figures at all twelve points with the fix. Before it, these rows and targets stood
missed:

| row or target | best figure | what limits it |
|---|---|---|
| search_reach at every point | attempt 1: -1.702 % at ff, 125 C, 1.71 V, its only miss once the fix is in, and -2.157 % there with the fast tuning path in the sign-off run of 4d7338f (attempt 3 reached -0.004 % there) | in attempt 1 a relative tuning that falls hot, in attempt 3 the top of the range at ss hot |
| drift at most 4 % | attempt 1 with the fix and the fast tuning path: 2.28 to 4.95 % over the twelve points (sign-off run of 4d7338f), over 4 % only at three ff points | a drift over temperature that differs between low and high bands, and a rise with the supply of 1 to 4 % that one fixed feed cannot cancel at every corner |
| swing at least 0.25 V | attempt 3: 0.244 V at ss, 125 C, 1.71 V (attempt 1: 0.239 V at ss, -40 C, 1.71 V) | the tail unit's current against the units' conductance at the slow corner |
| gain within 1.5:1 for each band | attempt 3: 1.28:1 to 1.47:1 for fourteen bands at the points run (attempt 1: 1.88:1 to 2.43:1) | in attempt 1 a triode conductance held flat while the bank's rises hot |

A next attempt would start from attempt 3, with the operating-point fix in the bench, raise
the ring's frequency by about 4 % (for example one more always-on bank unit) to cover the
top at ss hot, and split the triode servo's reference between VMID/R and the mixed line to
narrow the drift between low and high bands.
