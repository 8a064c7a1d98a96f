# div16 and bias: matched devices were still m= copies

**What failed.** Reading the netlists against the architecture's rule (matched pairs and
mirror ratios are single multi-finger devices, never m= copies) found 20 devices of
`ip/div16.spice` (every latch's pairs, reset and tail, the input stages' pairs and tails,
the CML-to-CMOS pair and tail) and 7 of `ip/bias.spice` (the constant-gm core's 1:4 device
and PMOS units, the IBDIV, IBBUF, IBVCO and IBCP outputs) written as m= copies of one unit.
The review's RV-7 had mended only the ring, the level control, the pump and the buffer.

**Cause.** The kit draws one mismatch value per instance, for one finger's area, so a
mismatch run of an m= copy does not see the device's whole area, and its diffusion is
written as separate strips where a drawn multi-finger device shares them. No bench yet draws mismatch in
these blocks, which is why nothing failed in a run.

**Fix.** Each is one device of that many fingers (w = fingers x unit width, nf = fingers,
diffusion areas and perimeters for shared strips). The divider latch's finger count is its
`mu` parameter, whose strip counts are computed once in a local `.param`. The bias bench at
tt, ss and ff gave the same bias_settle and VMID figures (0.670 us and 0.683 V at worst);
the ring bench's divider check passed at all 12 points in the sign-off run of 8beb3b4; the
ring bench at tt gave the same rows before and after the `.param` form (`signoff sim`).
