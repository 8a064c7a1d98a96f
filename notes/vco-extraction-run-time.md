# vco extraction: fingers that tripled the ring's run time

**What failed.** Magic's extraction of the drawn VCO lists every finger as its own device:
628 devices where the schematic has 126 multi-finger ones. The ring bench's 16 bands at VMID
at tt (its first pass) took 182 s on the extraction against 70 s with the fingers joined
(one ngspice thread each, the same deck, a hand run not kept), and the whole ring bench at
tt took 23.5 minutes on a shared machine (`signoff sim signoff/sicring.toml ring --corner tt`
on 1693c80). At that rate the main configuration's ring, model and loop benches
alone would pass the 60 minutes that CI has for both configurations. Fingers drawn
one by one also draw mismatch one finger at a time, where the schematic and the duty row
want one draw for each matched device.

**Cause.** The extraction keeps the layout's fingers apart; ngspice evaluates each as a whole
transistor.

**Fix.** `make extract` runs `signoff extract` and `layout/join_fingers.py`, which writes each
set of fingers with the same model, gate, bulk, channel ends, width and length as one device
of nf fingers with their widths, areas and perimeters summed (a finger drawn the other way
round gives its drain's diffusion to the first finger's source). Nets and every capacitor
are kept. Both configurations take that netlist as the VCO's `extracted` one, and signoff's
pex and lvs accept it. The 16 bands agree with the unjoined extraction within 0.05 % (714.1,
897.6, 992.5 and 1034.5 MHz at bands 0, 8, 13 and 15 on both). Tests in
`tests/test_join_fingers.py` check the join on a small netlist.
