# flow: Magic's DRC found licon.8a inside kit cells

**What failed.** The first run of `flow/run.py` routed the control logic with no router
violations, but Magic's full DRC of the final GDS with the kit's rules reported 58 errors,
all "poly overlap of poly contact < 0.08um in one direction (licon.8a)". With the delay
buffers of the `clkdlybuf4s` family kept out, the second run (`signoff sim`, bench flow)
still had 2, the same rule inside the one `buf_16` instance. Neither run was kept.

**Cause.** The errors lie in the layouts of the kit's cells, not between them. Every error
of the first run sat in one of the 29 `clkdlybuf4s15_1` cells that hold repair inserted at
the fast corner. Magic's full DRC over each cell of the flow's sky130hd GDS alone finds
licon.8a in four cells: `a2111oi_0`, `buf_16`, `clkdlybuf4s15_1` and `clkdlybuf4s18_1`.

**Fix.** `flow/config.mk` adds exactly those four cells to `DONT_USE_CELLS`, so synthesis,
repair and the clock tree use their neighbours in the library. The bench adds Magic's count
to the router's in `drc_violations`.
