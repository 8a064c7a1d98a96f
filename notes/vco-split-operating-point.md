# vco: the split netlist failed the loop bench's operating point at tt

**What failed.** The VCO split into `vco` and `vcobias` (commit aedac13) changes no device
and no net: a DC operating point of the bias block with the VCO at ss, -40 C, 1.71 V, band
10, VCTRL 0.55 V gave the same VBP, VTRI, NTAIL, PBG, PCG, RP and supply current as main to
every printed digit (development deck, not kept). Its clean-clone `.ci/run` still failed. In
the loop bench at tt, the ring's band deck (`bands_mid0`, the 16 bands at VMID, one after
another with a 30 ns run each) found no operating point by source stepping at bands 5, 9, 11,
13 and 15, with 200 and with 2000 iterations a step, and every loop row at tt failed with it.

**Cause.** Not the circuit. The bench placed `xvco` before `xvcobias`, so the flattened
netlist numbers its nodes in another order than main's, where the bias devices came first
inside one cell. The band deck solves each band's operating point after the previous band's
run, and from that start source stepping failed at five bands. A copy of the deck with only
the operating points and no runs between them solved all 16 (copies not kept).

**Fix.** `benches/blocks.py` places `vcobias` before `vco`. Copies of the loop bench's band
deck with that order solved all 16 bands at tt, and at ss and ff transistors with typical
resistors and capacitors, on the first pass, where the
order of aedac13 failed five at tt. The benches' operating point stays marginal: a change that
leaves the equations alone can move it, as the pump's attempts 2 and 3 found
(notes/cp-steered-step-followers-and-widths.md).
