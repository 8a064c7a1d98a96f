# vco layout: degeneration resistor drawn 14 % high

**What failed.** The level control's degeneration resistor, designed as one 69.862 um
res_high_po_0p69 device (33.43 k at tt), was drawn as ten segments of 6.99 um in series.
Extracted from the built GDS, the ten gave 38.18 k at tt, 14.2 % over the design, and the
ring's gain fell about 11 %. LVS did not catch it, because netgen joins series resistors by
adding their lengths.

**Cause.** Every segment carries its own heads, the contact ends that the kit models apart
from the body (about 0.53 k a head pair against 0.47 k per um of body). Ten segments have
ten head pairs where the single device has one.

**Fix.** The schematic now writes the resistor as it is drawn. It has ten devices in series,
xrdeg1 to xrdeg10 on inner nets rdeg1 to rdeg9, each 5.98 um long, so that the ten with
their heads equal the single 69.862 um device at tt. `layout/vco.tcl` draws the same ten and
labels each link with its inner net. The extracted segments then match their schematic
devices by nets, and `vco_devices` in `benches/blocks.py` no longer needs its fallback for a
resistor whose inner nets were the layout's own, so it was removed. The noise split still
counts every segment as level control, because the names begin with xrdeg (`LEVEL_DEVICES`
in `benches/noise.py`).

## Resistance

`benches/rdeg_op.py` runs one op deck that drives the designed device, the schematic's
segments and the segments of the extraction (build/vco/vco_joined.spice, from `make
extract`) with 1 V each and prints each resistance. You can pick the temperature and the
resistor corner with `--temp` and `--res`.

| case | designed, one 69.862 um device | drawn, ten segments | error |
|---|---|---|---|
| before, ten of 6.99 um, tt, 27 C | 33.429 k | 38.178 k | +14.21 % |
| after, ten of 5.98 um, tt, 27 C | 33.429 k | 33.421 k | -0.02 % |
| after, tt, -40 C | 32.487 k | 32.585 k | +0.30 % |
| after, tt, 125 C | 35.459 k | 35.224 k | -0.66 % |
| after, resistors high, 27 C | 38.052 k | 37.994 k | -0.15 % |
| after, resistors low, 27 C | 28.501 k | 28.578 k | +0.27 % |

The schematic's segments and the extracted ones gave the same figures in every case. The
match drifts with temperature because the kit gives the heads no temperature coefficient,
and the drawn resistor has more head in it. It stays within 1 % over -40 to 125 C and the
resistor corners.

## Ring bench at tt

The ring bench was run at tt on this drawing and on main's (91f2fc5), each on its own
extraction, with `signoff sim signoff/sicring.toml ring --corner tt -j 2`.

| point | kvco_min_mhz_v, main | kvco_min_mhz_v, now | kvco_max_mhz_v, main | kvco_max_mhz_v, now |
|---|---|---|---|---|
| -40 C, 1.71 V | 372.75 | 416.22 (+11.7 %) | 378.46 | 422.89 (+11.7 %) |
| -40 C, 1.89 V | 395.36 | 441.81 (+11.7 %) | 399.60 | 446.72 (+11.8 %) |
| 27 C, 1.80 V | 313.08 | 349.06 (+11.5 %) | 325.23 | 362.76 (+11.5 %) |
| 125 C, 1.71 V | 213.12 | 237.05 (+11.2 %) | 227.49 | 252.91 (+11.2 %) |
| 125 C, 1.89 V | 221.01 | 246.02 (+11.3 %) | 235.18 | 261.85 (+11.3 %) |

| point | f_low_mhz | f_high_mhz | overlap_min_pct | search_margin_pct | drift_max_pct | buf_swing_v |
|---|---|---|---|---|---|---|
| -40 C, 1.71 V | 636.20 to 620.93 | 1181.2 to 1192.5 | 87.746 to 89.005 | 4.096 to 5.407 | 5.882 to 5.821 | 0.5773 to 0.5760 |
| -40 C, 1.89 V | 649.07 to 632.85 | 1208.4 to 1220.3 | 88.292 to 89.521 | 3.099 to 4.728 | 8.132 to 8.016 | 0.5962 to 0.5951 |
| 125 C, 1.71 V | 642.75 to 635.64 | 1124.5 to 1132.3 | 79.323 to 81.439 | -2.684 to -1.746 | 7.543 to 7.422 | 0.5253 to 0.5242 |
| 125 C, 1.89 V | 662.49 to 654.79 | 1156.8 to 1164.6 | 78.996 to 81.092 | 0.070 to 1.024 | 4.904 to 4.835 | 0.5514 to 0.5503 |

Each cell reads main, then now. The ring's current, swing, bands used, divider errors,
extracted_ratio (0.775) and the phase noise at 1 MHz (-72.97 against -72.99 dBc/Hz) did not
move. search_reach is still missed at tt, 125 C, 1.71 V, at -1.746 % against main's
-2.684 %.

The settle row moved the other way. The first count window after PDB opened 73.01 % of a
count from the settled frequency at -40 C (main 42.19 %) and 106.83 % at 125 C (main
96.35 %). The band switches stayed under 1 %. The row was already missed on main and stands
in `signoff/pending`. A rerun of the bench's start deck at tt, -40 C with VMID and the
level control's nodes saved (a hand run, not kept) shows why the rise is larger than the
gain's 12 %. In both drawings VMID is still at 0.805 V when the window opens, 105 mV over
the settled 0.70 V at which VCTRL is held. Through the level control alone that offset
would pull the ring down by about 44 MHz (105 mV at 416 MHz/V), but the ring is only 6.3 MHz
low on main and 10.9 MHz low now. Most of the level control's pull is cancelled by VMID's
other paths (vcobias sets 55 % of the tail line from VMID), so 12 % more of it (about 5 MHz) is a large share of the small remainder. The
cure belongs to the VMID overshoot (notes/bias-vmid-start-overshoot.md), not to this
resistor.
