# bench: the noise probes named tail nodes the ring did not have

**What failed.** The model bench stopped at every corner and temperature end in a sign-off run
of commit cf2870b: the ISF deck's `write` found no vector (`no writable vector found`), so
bandwidth, peaking, jitter and lock had no value anywhere, and the filter fault could not be
judged because bandwidth_min failed without it.

**Cause.** `benches/noise.py` had been changed to probe the tails as `xvco.x1.t` to
`xvco.x3.t`, the names of a ring written as one delay-cell subcircuit, while `ip/vco.spice`
still held the first cut with its tails at `xvco.t1` to `xvco.t3`. ngspice drops a saved
vector whose node does not exist without an error until the write.

**Fix.** The probe list names the tails of the ring in `ip/vco.spice`, and it changes in the
same commit as the ring. The model bench at tt, -40 and 125 C (`make model CORNER=tt`) runs
through with the first-cut names.
