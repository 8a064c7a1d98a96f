# vco extraction: benches that named the schematic's devices

**What failed.** The first ring bench on the drawn VCO (`signoff sim signoff/sicring.toml ring
--corner tt` on 1693c80, the main configuration with the VCO's `layout` key) ended at
tt's own point with "no such device or model name m.xvco.x1.xpa.msky130_fd_pr__nfet_01v8":
the closed-form estimate probes the first cell's pair, tail and clamp by their schematic
names. The noise runs did not fail, but they would have split the control lines' noise wrongly:
`benches/noise.py` told the level control's devices from the bias and band bank by their
instance names inside `xvco`, and an extraction names its devices X0 to X627, so every device
would have counted as bias and the tuning share would have read zero. The tail nodes of the
sensitivity and frozen runs (`xvco.x1.t`) are `xvco.x1_t` in the flat extraction.

**Cause.** Magic's extraction is flat and renumbers the devices; only the nets keep the
schematic's names, with the levels joined by underscores.

**Fix.** The estimate's operating point is read on a copy of the netlist whose VCO is the bare
schematic, because it reads device figures alone. `benches/blocks.py` traces each extracted
device to the schematic instance that holds it by model, gate, bulk and channel ends (the
drawn resistor's segments, whose middle nets are the layout's own, go to the one resistor of
their model), and names inner nodes as the netlist has them; an extracted device that matches
nothing fails the bench. Tests in `tests/test_blocks.py` check both on a flat copy of the
schematic. The free-running phase noise at tt's band 13 then ran on the extraction
(-72.5 dBc/Hz at 1 MHz, a hand run of the ring bench's noise step, not kept).

Since the degeneration resistor was redrawn at its designed value, the schematic writes it as
the same ten segments with labelled inner nets (notes/vco-layout-degeneration-resistor.md), so
every extracted segment matches its own instance by nets and the resistor's special case above
was removed from `benches/blocks.py`.
