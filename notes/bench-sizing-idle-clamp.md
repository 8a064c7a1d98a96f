# bench: the sizing estimate stopped the ring bench on the second-cut VCO

**What failed.** The ring bench at ff, 125 C, 1.71 V on the second cut stopped after all its
range figures with `sizing estimate: the clamp's |Vth| must be under VDD - V_CM` (ring bench
by hand on commit b790f76). Every ring row would have had no value.

**Cause.** The closed form of `model/sizing.py` takes the diode clamp as the load at the top
of the swing. In the second cut the clamp is a regular-Vt device that stays off: its |Vth| is
0.695 V against VDD - V_CM of 0.282 V there, so the form has no range to give, and the bench
treated that like a garbled input.

**Fix.** `model/sizing.py` raises its own `NoRange` for a clamp that never conducts (still a
ValueError), and the ring bench prints why the estimate is not made and leaves
`estimate_err_pct` out; any other bad input still stops the bench. The stretch row
sizing_estimate reads "not measured" in the sign-off run of 21b7937. A test in
`tests/test_model.py` tells the idle clamp apart from garbled input.

The estimate has since been rewritten in the cell's own form, which gives a figure whether or
not the clamp conducts, and `NoRange` is gone (notes/bench-sizing-cell-form.md).
