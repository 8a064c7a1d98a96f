# vco: third cut, recorded attempts

The third cut splits the VCO along the drawing's edge. The cell `vco` holds what gets drawn:
the three CML cells, the band switches, the level control and the triode servo up to the
triode gates. The cell `vcobias` holds the references, the bank servo and the filtered bank
and tail lines, with a fast start that shorts the filters' resistors for about a microsecond
after PDB. `ip/sicring.spice` joins the two, and the benches place both from it.

The model bench prints each noise source's share of the jitter as `jitter_<source>_ps`, for
the sources ring, bias (everything in `vcobias` and the bias block), tuning (the level
control, the triode servo and the tuning tail line inside `vco`), pump, filter and edges.

Attempts 1 and 2 were made on a branch that did not land. Its netlists are not kept, and the
runs below were made on them.

## Attempt 1

A rebuilt cell with wider pairs and 2 um tails, a level control with eight times the second
cut's current and 4.1 k of degeneration, and five filtered lines (NTAIL, PTAIL, VBP, VREF
and VMIDF), each behind 1 Mohm.

| run | figure |
|---|---|
| ring bench, tt, four extremes | range_low 679.9 MHz at worst, range_high 1108.4 MHz, band_overlap 83.5 %, divider_follows 0 misses, swing_min 0.260 V, Kvco 222 to 395 MHz/V, I_vco 3.5 to 4.3 mA, drift_max 5.1 to 10.3 %, search_reach -3.41 % at 125 C, 1.89 V (missed at 2 of 4 points), pn_1mhz -79.0 dBc/Hz |
| model bench, ss, 125 C | jitter 33.2 ps: ring 9.63, bias 31.29, tuning 5.39, pump 1.17, filter 1.12, edges 0.42 ps; bandwidth 1.33 to 1.48 MHz, peaking 2.87 dB |
| model bench, ss, -40 C | failed: "tuning step: the fit misses by 348 % of the step" |

A development deck at ss, -40 C, 1.71 V, band 8 (deck not kept) found the triode servo
oscillating in a cycle of about 150 ns. Every MOS capacitor of the cut had its line on a
drain, so the servo had no dominant pole and the line filters no capacitor
(notes/vco-mos-capacitor-wiring.md). The bias share of attempt 1 is the unfiltered noise of
the 1 Mohm resistors and the references.

## Attempt 2

The six MOS capacitors wired gate to line, and the NTAIL capacitor a low-Vt device so that it
stays inverted at 0.8 V cold. Nothing else changed. The step fit that the model bench uses
passed at ss, -40 C, 1.71 V, band 8 with a misfit of 1.4 % of the step (322 MHz/V).

A hand run of the ring bench at tt, 125 C, 1.89 V gave range_low 684.0 MHz, range_high
1174.4 MHz, band_overlap 83.48 %, divider_follows 0, swing_min 0.266 V, Kvco 238.6 to
257.4 MHz/V, I_vco 4.32 mA, buf_swing 0.528 V, and search_reach -4.06 % (missed). The reach
without drift was 4.25 %, so the drift missed it: the frequency at fixed band and VCTRL fell
by 7 to 11 % from that point to the other extremes.

The model bench at ss, 125 C did not finish within its 45 minutes. Both frozen-cycle noise
decks fell back from their operating point, ran again with 2000 iterations a step, and the
run reached its time-out before the control-line noise. Attempt 2 has no jitter figure. A
start-up deck (notes/vco-bias-fast-start.md) found the line filters far from their operating
point when the fast start ended.

## Attempt 3

Attempt 3 starts again from the second cut's cell, which holds the drift plan, and moves only
its bias into `vcobias`:

- The bank servo and its references, the VMID over R line (PBG), the constant-gm line (PCG)
  and the tail unit line leave the VCO for `vcobias`.
- Two lines are filtered, VBP to VBPF (100 k and 20 pF, 80 kHz) and the tail unit line to
  NTAILF (500 k and 4 pF, 60 kHz). VTRI carries the tuning signal and stays unfiltered.
  VREF and VMIDF are gone, and the triode replica reads VBPF and NTAILF.
- A timer from PDB (0.53 to 0.97 us) shorts both resistors and gives the bank servo four
  times its tail current while it runs.
- The level control, the triode servo and the ring are the second cut's. A trial with four
  times the level control's current, a quarter of its degeneration and a pair twice as wide
  cut the tuning share to 13.4 ps at ss, 125 C, but left 0.14 V of swing and a gain of 177 to
  319 MHz/V at tt, and the ring took 22 to 31 counts to settle (`signoff sim` of the model
  bench at ss, 125 C and of the ring bench at tt on that trial), so it was taken out.

It was run through `signoff sim` of the ring bench at tt, ss and ff, and of the model bench at
tt, at ss, -40 and 125 C, and at ff, on a branch that did not land (its netlist is not kept).

| corner | range_low | range_high | band_overlap | search_reach | swing_min | Kvco | I_vco | settle |
|---|---|---|---|---|---|---|---|---|
| tt | 574.5 to 637.5 MHz | 1149.9 to 1211.2 MHz | 80.95 % | 0.86 to 8.36 % | 0.242 V | 230 to 447 MHz/V | 2.01 to 2.64 mA | 514 and 1738 % |
| ss | 530.9 to 578.1 MHz | 1061.1 to 1110.2 MHz | 82.90 % | 1.71 to 7.61 % | 0.236 V | 225 to 412 MHz/V | 1.91 to 2.48 mA | 760 % hot, and cold the ring was not yet running when the window opened |
| ff | 646.5 to 722.3 MHz | 1262.3 to 1365.6 MHz | 75.04 % | -2.87 to 6.91 % | 0.249 V | 226 to 486 MHz/V | 2.09 to 2.83 mA | 370 and 1114 % |

Each range is over the corner's four temperature and supply extremes. divider_follows had no
miss at any of the twelve. The ring's range, overlap, swing and gain are the second cut's
within a few percent, and search_reach is met at tt and ss and missed at ff, 125 C, 1.71 V as
on main (-2.63 %).

| model point | jitter | ring | bias | tuning | pump | filter | edges | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 27.6 ps | 8.10 | 8.67 | 24.86 | 1.38 | 1.21 | 0.65 | 3.28 to 3.43 MHz | 1.25 dB |
| tt, 125 C | 22.6 ps | 8.62 | 7.80 | 19.29 | 0.99 | 1.28 | 0.42 | 1.81 to 2.02 MHz | 1.74 dB |
| ss, -40 C | failed: the ring was not running when the first count window opened | | | | | | | | |
| ss, 125 C | 22.1 ps | 9.41 | 7.50 | 18.50 | 1.27 | 1.34 | 0.46 | 1.84 to 2.07 MHz | 1.45 dB |
| ff, -40 C | 25.5 ps | 7.30 | 7.80 | 23.14 | 1.01 | 1.18 | 0.61 | 3.69 to 3.82 MHz | 1.39 dB |
| ff, 125 C | 24.6 ps | 8.42 | 8.83 | 21.36 | 0.77 | 1.13 | 0.34 | 1.66 to 2.11 MHz | 2.27 dB |

The filters did what the plan asked of them: the bias share fell from 41.8 to 56.3 ps on main
to 7.5 to 8.8 ps. What is left is the tuning path, whose noise now leads at every point. The
model's control-line noise deck at ss, 125 C (band 15, read with a copy of the run's deck)
puts half of the density at 1 MHz in xln2, the level control's short output mirror (flicker
and thermal noise about equal there), 12 % in xrus, the tail share of the triode replica, 9 %
in xrts, the triode replica's mirror, and 9 % in the triode servo's own mirror. With xln2,
xrts and xtn1 four times longer at the same width the density at 1 MHz fell from 75.9 to
55.7 Hz/rtHz, about a quarter, which alone does not reach the limit: the ring's own share,
7.3 to 9.4 ps, leaves 7.5 to 9.5 ps for everything else.

The start is worse than main's. Development decks of the settling run at tt, -40 C (decks not
kept) showed two causes. The bias block's VMID overshoots to 1.65 V and comes back over 2 us
(notes/bias-vmid-start-overshoot.md), so the filters hold wrong values when the fast start
ends, and the ring ran at 668 MHz against 917 MHz when the window opened. A first fast-start
revision (a VMID drive while FS is high, faster PBG and PCG lines, and the kick released from
node A) brought the lines within 14 mV of their final values before the band switch. The
switch from band 0 to 8 at 1.03 us then lifted VBPF by 4.3 mV and NTAILF by 6.4 mV: the bank
gates that switch from VDD to VBPF, and the tail switches' drains, dump their charge into the
filtered lines, which the servos no longer hold, and VTRI followed 22 mV higher. The lines
relax with the filters' 2 to 3 us, so the ring was still 5.6 % slow when the window opened.
That revision also set the bandgap in a false state at the ring bench's operating point, and
it was taken out (notes/bias-vmid-start-overshoot.md).

## Where it stands

None of the three attempts landed. The second cut stays on main with its jitter, settle and
search_reach rows in `signoff/pending`. Attempt 3 is the best of the three: 22.1 to 27.6 ps
at the five model points it ran (main: 47.1 to 65.8 ps), with the range, overlap, swing and gain
held, but its start fails at ss, -40 C. The next cut needs:

- a start whose lines settle before the fast start ends, beginning with the bias block's
  VMID (notes/bias-vmid-start-overshoot.md);
- band switches that take no charge from a filtered line, or a fast start that runs again for
  a few tens of nanoseconds after each band change;
- a tuning path with larger, longer mirrors in the level control and the triode replica, and
  a lower-noise tail share, to bring the tuning share from 18.5 to 24.9 ps under about 7 ps.
