# bias: VMID overshoots at start-up, and a quicker kick release found a false state

**What failed.** The ring's settling after PDB missed its 25 % of a count by far: 2413 % at
ss, -40 C on main (the sign-off run named in the README), and on attempt 3 of the VCO's third
cut the ring was not yet running at ss, -40 C when the first count window opened (the note on
the VCO's third cut). A development deck of the settling run at tt, -40 C, 1.80 V on attempt 3
(deck not kept) saved the bias lines: VMID rose to 1.65 V at 0.4 us, was still 1.10 V at 0.8 us
and reached 0.71 V only after 2 us. PBG, the VMID over R line, follows VMID, and so do the bank
and tail lines. When the fast start ends, the line filters hold those wrong values and release
them with their own 2 to 3 us time constants.

**Cause.** The bandgap's start-up transistor xsb3 pulls VG down until VMID turns xsb2 on.
VMID lags VG by R3 times its capacitance, about 0.3 us, so by the time xsb2 releases the kick
VG sits at 0.07 V against 0.37 V at its operating point, and the mirrors carry several times
their current. The amplifier then pulls VG back with its 5 uA tail into about 5 pF, and its
inputs sit so high in the overshoot that its tail has almost no headroom, so the recovery
takes microseconds.

**What was tried.** The first four changes ran in a development deck of the bias block and
`vcobias` with the VCO's gate loads and the other blocks' reference diodes, at twelve points
(tt, ss and ff transistors with typical resistors and capacitors, -40 and 125 C, 1.71 and
1.89 V), reading VMID 1.15 us after PDB against its value at 8 us (deck not kept). Their second
check ran the ring bench's own operating point (`optran` with source stepping, as in its `mid`
deck) at 18 points with the same models. The last three rows ran in the committed bias bench,
which now loads VMID as the chip does, at the sign-off's corners (ss with high resistors and
capacitors, ff with low ones).

| change | VMID error at 1.15 us | ring bench's operating point |
|---|---|---|
| none (main) | +59 to +628 mV | VMID 0.685 to 0.718 V at all 18 points |
| xsb2 senses node A instead of VMID | -16 to -8 mV at tt | VMID 0.01 to 0.40 V at 8 of 18 points: a false state |
| four more bandgap units into R3/4 drive VMID while FS is high, xsb2 on VMID | +11 to +45 mV at tt | right at all 18 points |
| the same, and 20 uA more amplifier tail while FS is high | +0.7 to +60 mV cold, -100 to -5 mV hot | right at all 18 points; the development deck's own operating point fell back to source stepping at tt, -40 C, 1.89 V |
| attempt 1 (137d21e): xsb2 on a sense node VSEN, one more unit into a copy of R3 with no capacitor; four units into four copies of R3 drive VMID while FS is high | 0.15 to 9.03 mV, missed at ss, -40 C, 1.71 V | VMID 0.683 to 0.717 V at all 18 points |
| attempt 2 (08f9315): VSEN as in attempt 1; the four units and their resistors on VMID at all times | 0.002 to 2.77 mV | not solved at tt, -40 C, 1.89 V, where source stepping failed at all 16 bands and the fallback at two; VMID 0.689 to 0.712 V at the 9 points run before the run was stopped |
| attempt 3 (1bd7289): VSEN as in attempt 1; the four units drive VMID through a switch that a timer of its own opens 1.7 to 3.3 us after PDB | 0.002 to 2.95 mV | VMID 0.683 to 0.717 V at all 18 points |

Node A sits at a PNP's base-emitter voltage in parallel with R2 and reaches xsb2's threshold
at a fraction of the operating current, where the current-mode bandgap has a second
near-equilibrium. The ring bench found it in attempt 3 of the VCO's third cut with the kick
released from A, the VMID drive and faster `vcobias` lines together: VMID sat at 0.39 and
0.45 V at ss, -40 C, 1.71 and 1.89 V, the ring ran with 0.16 V of swing, and search_reach was
missed by 15 %. Sensing A is therefore not a fix, though the transient from PDB looked right.

VSEN has VMID's value without its lag, so the kick ends when the current nears its operating
point. In attempt 1 the current still overshot at ss, -40 C, 1.71 V, where xsb2's threshold is
close to VSEN's operating value: a hand run of the committed bench with the waveforms saved
(not kept) had VSEN at 0.877 V 0.14 us after PDB, against 0.701 V settled, and the bandgap loop
brought it back with about 0.23 us. FS fell 0.67 us after PDB, when VMID was 25 mV above its
settled value and 8 mV behind VSEN, and from then VMID relaxed with R3's 0.3 us. With the four
units on VMID at all times (attempt 2) VMID follows the current within about 60 ns, and the
error at the window is the current's own (VSEN 2 mV high at 1.15 us in the same hand run). A
kick four times weaker (xsb3 4 um long) cut the current's overshoot but gave only 2.20 mV
against 2.77, and PBG, which starts behind VMID, was 214 mV off at the window against 84 mV,
so the kick stays. Attempt 2 also broke the ring bench's operating point at tt, -40 C, 1.89 V,
where source stepping had solved every band with attempt 1. With PDB high from the start, as
the ring bench has it, attempt 1's FS switch is open at the operating point and the block is
main's with some idle devices, so attempt 3 keeps that and moves the switch to a slower timer.

**Fix.** `ip/bias.spice` at 1bd7289. The kick is released by VSEN, one bandgap unit into a
copy of R3 with only xsb2's gate on it. Four more units into four copies of R3 hold VF at
VMID's value, and a switch joins VF to VMID while the new timer DR runs (RV = 1.2 M into
2.8 pF, reset with PDB), so VMID is five units into R3/5 and follows the current five times
faster through the first count window. In a hand run of the bias bench with the waveforms saved
(not kept), DR opened 1.74 (ff, -40 C, 1.89 V) to 3.26 us (ss, 125 C, 1.71 V) after PDB, and
VMID moved by at most 0.03 mV as it opened. VMID's settled value does not move. The
copies are single units like xmpc (a four-finger device ran VMID 1.5 mV high), and the bias
bench's vmid_v is within 1 uV of main's block at all twelve points. The five
extra units cost about 26 uA (the bias block's supply current at ss, -40 C, 1.71 V is
208.9 uA against 183.0 uA with main's block). Once DR has opened, VMID is again R3 with 1.8 pF,
so its noise is main's.

**Bias bench.** `benches/bias.sp` at 137d21e gives VMID its loads in the chip: `vcobias` on
IBVCO, the VCO's gate loads on each of its lines at band 8 (one device per line with the
line's gate area), a copy of the level control with xlp1 on VCTRL and xlp2 on VMID, and the
pump with HOLD high at code 5 into the loop filter, its reference on IBCP. It prints
vmid_start_mv and pbg_start_mv, the distance of VMID and of PBG from their values at 8 us,
1.15 us after PDB rises. Run with `signoff sim signoff/sicring.toml bias -j 3`, which takes
the rows' twelve points (on 1bd7289, run folder not kept):

| corner | temp | vdd | vmid_start_mv | pbg_start_mv | bias_settle (us) | vmid (V) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.604 | 3.11 | 0.390 | 0.7039 |
| tt | -40 | 1.89 | 0.141 | 0.0503 | 0.547 | 0.7135 |
| tt | 125 | 1.71 | 0.002 | 0.00315 | 0.312 | 0.6887 |
| tt | 125 | 1.89 | 0.069 | 0.0294 | 0.062 | 0.7028 |
| ss | -40 | 1.71 | 2.954 | 85.9 | 0.670 | 0.7013 |
| ss | -40 | 1.89 | 0.425 | 39.2 | 0.657 | 0.7106 |
| ss | 125 | 1.71 | 0.286 | 0.729 | 0.344 | 0.6859 |
| ss | 125 | 1.89 | 0.286 | 0.0857 | 0.074 | 0.6979 |
| ff | -40 | 1.71 | 0.061 | 0.024 | 0.447 | 0.7061 |
| ff | -40 | 1.89 | 0.013 | 0.00804 | 0.437 | 0.7165 |
| ff | 125 | 1.71 | 0.016 | 0.0049 | 0.311 | 0.6831 |
| ff | 125 | 1.89 | 0.007 | 0.00465 | 0.224 | 0.7028 |

With main's block in the same bench (a hand run, not kept) vmid_start_mv was 16.6 to 792 mV
and pbg_start_mv 5.2 to 58.7 mV. PBG is still 86 mV off at ss, -40 C, 1.71 V, because its
servo's 10 uA tail slews the level control's and the bank's gates. That is the `vcobias` fast
start of the fourth cut's first step, not this block's.

**Ring bench's operating point.** `benches/vmid_op.py` runs the ring bench's first pass (every
band at VMID, from its own operating point by source stepping) on the drawn VCO at tt, ss and
ff, -40, 27 and 125 C, 1.71 and 1.89 V, and fails unless VMID stays within the vmid row's
window at every band. `make extract` must have built the extraction first. On 1bd7289
(`python3 benches/vmid_op.py --dir RUN --jobs 3`, run folder not kept), VMID at every band:

| corner | temp | vdd | VMID (V) |
|---|---|---|---|
| tt | -40 | 1.71 | 0.7039 |
| tt | -40 | 1.89 | 0.7135 to 0.7136 |
| tt | 27 | 1.71 | 0.7013 |
| tt | 27 | 1.89 | 0.7119 |
| tt | 125 | 1.71 | 0.6887 |
| tt | 125 | 1.89 | 0.7028 |
| ss | -40 | 1.71 | 0.7013 |
| ss | -40 | 1.89 | 0.7105 to 0.7106 |
| ss | 27 | 1.71 | 0.6978 |
| ss | 27 | 1.89 | 0.7078 |
| ss | 125 | 1.71 | 0.6859 |
| ss | 125 | 1.89 | 0.6979 |
| ff | -40 | 1.71 | 0.7061 |
| ff | -40 | 1.89 | 0.7165 |
| ff | 27 | 1.71 | 0.7045 |
| ff | 27 | 1.89 | 0.7158 |
| ff | 125 | 1.71 | 0.6831 |
| ff | 125 | 1.89 | 0.7028 |

No point fell into a false state. At four points the run solved two or three bands again with
2000 iterations a step, as the ring bench does. At the twelve points that it shares with the bias
bench, VMID is the bench's vmid_v to the digits printed here.
