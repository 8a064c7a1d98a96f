# ci: the VCO's own configuration failed on a block it did not list

**What failed.** The project's CI on the last refused submission (5729 s; its commits are
not in the history) ended `SIGNOFF FAIL vco`: all 12 runs of the bench `vco` exited
1 with "no subcircuit lf in the netlist", so `make test` ended with status 2 after the whole
main configuration had run OPEN.

**Cause.** The benches now place the blocks from `ip/sicring.spice` and give every left-out
block's input devices to the nets they use (`benches/blocks.py`). The placement reads the
subcircuit of every instance of the top level, the filter's among them. In the VCO's own
configuration the netlist holds `vco` alone, and `bench_vco` (benches/ring.py) added the
bias, divider, buffer, pump and PFD from `ip/` but not the filter. That bench was never run
after the placement changed; the main configuration's benches, whose netlist lists every
block, did not see it.

**Fix.** `bench_vco` reads `ip/lf.spice` with the other blocks. `signoff sim signoff/vco.toml
vco --corner tt` then gave `uncovered_mhz = 0` at all four points (574 to 1210 MHz).
