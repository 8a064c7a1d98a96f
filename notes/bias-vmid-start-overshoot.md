# bias: VMID overshoots at start-up, and a quicker kick release found a false state

**What failed.** The ring's settling after PDB misses its 25 % of a count by far: 2413 % at
ss, -40 C on main (the sign-off run named in the README), and on attempt 3 of the VCO's third
cut the ring was not yet running at ss, -40 C when the first count window opened
(notes/vco-third-cut.md). A development deck of the settling run at tt, -40 C, 1.80 V on
attempt 3 (deck not kept) saved the bias lines: VMID rose to 1.65 V at 0.4 us, was still
1.10 V at 0.8 us and reached 0.71 V only after 2 us. PBG, the VMID over R line, follows VMID,
and so do the bank and tail lines. When the fast start ends, the line filters hold those
wrong values and release them with their own 2 to 3 us time constants.

**Cause.** The bandgap's start-up transistor xsb3 pulls VG down until VMID turns xsb2 on.
VMID lags VG by R3 times its capacitance, about 0.3 us, so by the time xsb2 releases the kick
VG sits at 0.07 V against 0.37 V at its operating point, and the mirrors carry several times
their current. The amplifier then pulls VG back with its 5 uA tail into about 5 pF, and its
inputs sit so high in the overshoot that its tail has almost no headroom, so the recovery
takes microseconds.

**What was tried.** A development deck of the bias block and `vcobias` with the VCO's gate
loads and the other blocks' reference diodes, twelve points (tt, ss and ff transistors with
typical resistors and capacitors, -40 and 125 C, 1.71 and 1.89 V), reading each line 1.15 us
after PDB against its value at 8 us (deck not kept). The second check ran the ring bench's own
operating point (`optran` with source stepping, as in its `mid` deck) at 18 points with the
same models and read VMID.

| change | VMID error at 1.15 us | ring bench's operating point |
|---|---|---|
| none (main) | +59 to +628 mV | VMID 0.685 to 0.718 V at all 18 points |
| xsb2 senses node A instead of VMID | -16 to -8 mV at tt | VMID 0.01 to 0.40 V at 8 of 18 points: a false state |
| four more bandgap units into R3/4 drive VMID while FS is high, xsb2 on VMID | +11 to +45 mV at tt | right at all 18 points |
| the same, and 20 uA more amplifier tail while FS is high | +0.7 to +60 mV cold, -100 to -5 mV hot | right at all 18 points; the development deck's own operating point fell back to source stepping at tt, -40 C, 1.89 V |

Node A sits at a PNP's base-emitter voltage in parallel with R2 and reaches xsb2's threshold
at a fraction of the operating current, where the current-mode bandgap has a second
near-equilibrium. The ring bench found it in attempt 3 of the VCO's third cut with the kick
released from A, the VMID drive and faster `vcobias` lines together: VMID sat at 0.39 and
0.45 V at ss, -40 C, 1.71 and 1.89 V, the ring ran with 0.16 V of swing, and search_reach was
missed by 15 %. Sensing A is therefore not a fix, though the transient from PDB looked right.

A fifth change releases the kick from a sense node instead: one more bandgap unit into a copy
of R3 with no capacitor (VSEN), which has VMID's value without its lag, drives xsb2, and the
four units into R3/4 drive VMID while FS is high as before. VMID was within 0.5 to 7.7 mV of
its final value 1.15 us after PDB at all twelve points, and the ring bench's operating point
was right at all 18 points (at ss, 125 C, 1.89 V after the benches' retry with 2000 iterations
a step). In a copy of the ring bench's settling deck for main at ss, -40 C, 1.80 V, with typical
resistors and capacitors where the bench's ss corner takes high ones, the ring
ran at 973.8 MHz when the first count window opened, against 971.4 MHz 4 us after PDB (+0.25 %,
16 % of a count), where main's bias gave 896.2 MHz. PBG was still moving by then, with the
VMID over R servo's 10 uA tail. These decks are not kept.

**Fix.** None landed: `ip/bias.spice` keeps main's start-up. The sense-node release is the
candidate. It still needs the sign-off run at every corner, where the settling rows of the
ring and the model, and the loop's start, will show whether it holds. The settle row stays
in `signoff/pending`.
