# loop bench: the operating point put VMID at 1.78 V

What: with the pump of 16:00 and the VCO of 16:24, the loop's alignment run at tt showed no
divided clock: the operating point (reached only by gmin stepping) had VMID at 1.78 V and the
IBVCO node at 1.40 V, and the bias block was still drifting back 128 ns later, so the ring
barely ran (deck build/swap/pfd-cp-lf-buf-div16-bias-vco/al2.sp).

Cause: the bias block has more than one DC solution once the pump (its HOLD buffer on VMID)
is attached; a DC solve from nothing may land on the wrong one. Its start-up circuit acts on
a PDB edge in time, which an operating point does not have.

The same happened in the ring bench at tt, -40 C, 1.71 V (VMID 1.58 V, IBVCO 1.32 V; the
ring then did not oscillate), even with a nodeset on VMID alone, while the bias block with
diode loads alone found 0.704 V there and held it for 3 us.

A `.nodeset` of the bias block's intended state (VMID 0.7 V, the amplifier's output and
the core's gate near 0.4 V, the current outputs near 0.8 V) fixed the point above but not
tt, -40 C, 1.71 V at band 1 (VMID 1.70 V again).

Fix: every ring, pump and loop deck solves its operating point by source stepping, the
supplies ramped up from zero as at power-up (`.options noopiter gminsteps=0`), and the ring
bench starts each point with `reset`, so no point's solution starts from the one before. Both
failing points then solve to VMID 0.704 V, IBVCO 0.807 V.
