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

**Fix, first try.** `layout/join_fingers.py` wrote each set of fingers with the same model,
gate, bulk, channel ends, width and length as one device of nf fingers and their whole width,
the schematic's own form. At tt the 16 bands agreed with the unjoined extraction within
0.05 %, but at ss, -40 C, 1.71 V band 15 at VCTRL 1.00 V ran 1000.2 MHz against 962.7 MHz
unjoined (hand runs of the ring bench's deck on the ss netlist of an unfinished clean-clone
run of 4022f13). The kit scales a corner's threshold shift by the instance's width: a lvt
PMOS bank unit 0.6 um wide takes about 17 % more of ss's shift than a 7.2 um device, and a
device of nf fingers counts its whole width. That run was stopped, as was the next.

**Fix.** The join now writes a set as one finger multiplied m times (`m` on the instance),
with the finger's width and a finger's mean areas and perimeters, and `mult` set to the
count so that the kit draws mismatch once for the set with the spread of its whole area, as
for one device of that many fingers. Band 15 then ran 962.72 MHz at that point (962.71
unjoined), and the three points took 11 s. Nets and every capacitor are kept. Both
configurations take that netlist as the VCO's `extracted` one, and signoff's lvs, pex and
the layout fault pass with it (`signoff run signoff/vco.toml --only drc,lvs,pex,faults`).
Tests in `tests/test_join_fingers.py` check the join on a small netlist.

The schematic's own devices, written with their whole width and nf, take the smaller shift
too, which is part of why the drawn ring ran slower at ss than the schematic with its wire
loads had promised (notes/vco-layout-cold-top-band.md).
