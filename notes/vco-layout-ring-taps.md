# vco layout: ring taps that missed their tracks

**What failed.** The first whole-block extraction of the drawn VCO did not match: 59 nets
in the layout against 56 in the schematic. In every delay cell one half of the input pair had
its gates cut off from the previous cell's output, and the three outputs that should have
driven them ended in the top cell's metal4 alone (`signoff extract signoff/vco.toml vco`).
The delay cell on its own had matched.

**Cause.** Inside the delay cell a track that is not a bus runs only between its outermost
stubs. The top cell tapped each cell's input tracks on metal4 4.8 um either side of the
cell's middle, and the INN track, fed by the gate stubs of the two inner pair halves, ends
about 1.5 um right of the middle. The via3 on that side sat on bare metal3 that the top cell
had painted for the via alone.

**Fix.** The ring wiring in `layout/vco.tcl` now paints each tap's metal3 from the tap back
to the cell's middle, where every pair track passes. The block then matched uniquely.
