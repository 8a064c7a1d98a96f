# vco layout: top band short at ss, -40 C

**What failed.** extracted_coverage in signoff/vco.toml: at ss, -40 C the drawn VCO left
36.968 MHz of 800 to 1000 MHz uncovered at 1.71 V and 10.375 MHz at 1.89 V, band 15 reaching
963.03 and 989.62 MHz at VCTRL 1.00 V (signoff sim of the vco bench at ss on 1693c80). At
ss, 125 C, 1.71 V band 15 reached 1000.6 MHz, 0.06 % over the edge.

**Cause.** Two things, one of them a trap for a drawing-only fix.

1. The ring nodes carried 75 to 88 fF of wiring, and 85 to 102 fF as the ring sees it,
   counting the coupling between nodes of opposite or distant phase at its weight
   (`signoff extract signoff/vco.toml vco` on 1693c80). Two items stood out: each output
   coupled 17 fF to its cell's tail node through the full-length metal1 on the input pair's
   diffusion strips, and each node's two sides coupled 8 to 13 fF, most of it along the ring
   tracks over the cells, 1 um apart. Scaling every wiring capacitor of the extraction by
   0.8 raised band 15 at ss, -40 C, 1.71 V, VCTRL 1.00 V from 963.9 to 1012.8 MHz (hand runs
   of the vco bench's deck at that one point on 1693c80); the schematic reaches 1345.4 MHz
   there.
2. The wiring does not change with temperature, so the drawn ring slows less when hot than
   the schematic's, and the mix of the tail and bank replica currents (55 % from IB, which
   rises with temperature) now overcompensates. On the schematic band 15 at ss, 1.71 V,
   VCTRL 1.00 V ran 1345.4 MHz at -40 C and 1336.6 MHz at 125 C (hand runs on 1693c80); on
   the extraction 963.0 and 1000.6 MHz (signoff sim at ss on 1693c80). At ff, 125 C, 1.89 V
   the same tilt put band 0 at VCTRL 0.40 V at 778.8 MHz, 2.7 % under 800 (hand run on
   1693c80). The corners that set the two range edges, ss cold at 1.71 V for the top and ff
   hot at 1.89 V for the bottom, had drifted apart; removing wiring speeds both alike, so it
   cannot close the top without opening the bottom.

**Change.**
- `layout/vco.tcl`: the input pair's fingers keep metal1 only on the middle quarter of each
  strip (the generator's viasrc and viadrn at 25), where the metal2 straps land; the ring's
  tracks over the cells are 3.6 um apart instead of 1 um. Each node's wiring fell to 65 to
  77 fF, 71 to 85 fF as the ring sees it; the output-to-tail coupling to 10.3 fF and each
  node's two sides to 4.8 to 6.5 fF. The block grew from 34465 um2 (the outline of the GDS
  on 1693c80) to 38533 um2 (vco.area_um2; drc, lvs and pex pass in
  `signoff run signoff/vco.toml --only drc,lvs,pex` on 6287e40).
- `ip/vcobias.spice`: the tail unit line and the larger bank replica current take 55 % from
  VMID/R and 45 % from IB instead of 45 and 55 %: the two mirrors' sizes are swapped, and
  both lines are sized for 20 uA at 27 C, so the totals there stay as they were.

**Figures.** Band 0 at VCTRL 0.40 V and band 15 at 1.00 V, in MHz:

| point | before: uncovered, f_low, f_high | after: uncovered, f_low, f_high |
|---|---|---|
| ss, -40 C, 1.71 V | 36.968, 525.85, 963.03 | 0, 560.73, 1030.8 |
| ss, -40 C, 1.89 V | 10.375, 536.57, 989.62 | 0, 570.98, 1057.7 |
| ss, 125 C, 1.71 V | 0, 562.03, 1000.6 | 0, 570.39, 1014.1 |
| ss, 125 C, 1.89 V | 0, 575.61, 1023.4 | 0, 583.38, 1036.2 |

Before: signoff sim of the vco bench at ss on 1693c80; after: on 6287e40. At ff and tt
after the change (signoff sim of the vco bench at ff and at tt on 6287e40):

| point | uncovered, f_low, f_high |
|---|---|
| ff, -40 C, 1.71 V | 0, 739.54, 1376.4 |
| ff, -40 C, 1.89 V | 0, 756.79, 1408.3 |
| ff, 125 C, 1.71 V | 0, 743.28, 1272.1 |
| ff, 125 C, 1.89 V | 0, 782.82, 1334.1 |
| tt, -40 C, 1.71 V | 0, 636.2, 1181.2 |
| tt, -40 C, 1.89 V | 0, 649.07, 1208.4 |
| tt, 125 C, 1.71 V | 0, 642.75, 1124.5 |
| tt, 125 C, 1.89 V | 0, 662.49, 1156.8 |

The lowest band's margin is least at ff, 125 C, 1.89 V: 2.1 % under 800 MHz, against 2.7 %
before (778.8 MHz in a hand run of the vco bench's deck at that point on 1693c80). The gain at
ss, -40 C, 1.71 V went from 316 to 326 MHz/V in band 15 and from 318 to 332 MHz/V in band 0.

**Attempts that fell short** (hand runs of the vco bench's deck, one point each):
- The drawing change alone: band 15 at ss, -40 C, 1.71 V reached 1005.3 MHz, but band 0 at
  ff, 125 C, 1.89 V, VCTRL 0.40 V rose to 807.8 MHz, over 800.
- With it, the supply feed into the smaller replica at 200 k instead of 300 k: band 15 at
  ss, -40 C, 1.71 V fell to 976.2 MHz.
- With it, the mix at 55 % VMID/R (the change kept): 1032.3 MHz and 784.3 MHz at those two
  points.

**Not run.** The main configuration's benches (ring, model, loop) were not run again with the
new mix; its drift, search reach, jitter and settling figures are those of 1693c80 until
they are.
