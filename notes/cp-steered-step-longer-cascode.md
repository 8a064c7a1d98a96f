# pump: longer steering cascodes moved the steered node more, not less

**What failed.** The control window allows the pump's steered nodes 20 mV, and SINK and
SOURCE move 21.7 to 23.6 mV between rest and their side's net pulse over the table's codes
(`step_mv` of the pump bench, clean-clone `.ci/run` of 2ccdfad). SOURCE's share is the PMOS
cascodes' drain pull at VCP = 1.00 V, 16 mV/V with 20/1 devices. A copy of `ip/cp.spice` with
the source side's steering cascodes xsuv and xsur at 40/2 (eight fingers) and the reference
cascodes xmp0c and xlpc at 20/2, the same density, was run through the pump bench at tt, ss
and ff (`signoff sim signoff/sicring.toml pump`, a copy of fd5bf2b; the changed netlist is not
kept). `step_mv` rose to 23.1 to 30.3 mV, `zero_charge_fc` to 1.7 to 6.1 (missed at four of
six points, 6.13 fC at ff, 125 C) and `up_down_pct` to 1.8 to 17.8 (missed at five).

**Cause.** Not confirmed: the bench saves neither GUV nor GUR, so the gate edges were not
read. The likely cause is the four times larger gate area on GUV and GUR behind the same
drivers (16/0.15 and 2/0.15 devices), which slows the hand-over between the two cascodes in
each net pulse, so that SOURCE collapses and recovers within it. That would add to its step
and to the charge at zero net width more than the drain pull that the longer device
removes.

**Fix.** None yet: the pump keeps its 20/1 cascodes, and `pump-steered-step` stays in
`signoff/pending`. A second attempt has to keep the gate charge: a longer cascode of the same
width (more Vsg, less headroom at 1.00 V and 1.71 V) with drivers scaled to it, or a dump
path whose drain sits near VCP rather than at the opposite rail.
