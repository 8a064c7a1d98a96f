# pump: a dump node near VMID met the steered-node step and broke the benches' operating points

**What failed.** The control window allows the pump's steered nodes 20 mV, and SINK and
SOURCE move 21.7 to 23.6 mV between rest and their side's net pulse over the table's codes
(`step_mv` of the pump bench, clean-clone `.ci/run` of 2ccdfad). This is attempt 2 at it;
attempt 1, longer source-side cascodes, is in notes/cp-steered-step-longer-cascode.md.

**Cause of the step.** Read from the pump bench's listing of each code (`signoff sim
signoff/sicring.toml pump --corner tt` on 6648553): the step is a straight line in the voltage
between the two drains of a side. The sink's step is -14.7, -11.3 and -9.3 mV at VCP = 0.40,
0.70 and 1.00 V (its dump drain at VDD, 1.4 to 0.8 V away), about 9 mV per volt, and the
source's is +11.0, +14.3 and +19.1 mV (its dump drain at VSS, 0.4 to 1.0 V away), about 14 mV
per volt. At rest the on cascode is the one to the rail and in the pulse the one to VCP, and
a cascode's drain pulls its source.

**What was tried.** Both dump cascodes, xsdr and xsur, ended on one node DMP held near VMID,
so that the two drains of a side sit at most 0.3 V apart. At rest the source's current enters
DMP and the sink's leaves, so whatever holds DMP carries only their mismatch. Four holders were
run through `signoff sim` of the pump bench (tt, ss and ff, -40 and 125 C) and of the loop
bench at tt, each on a copy of 6648553 with the changed `ip/cp.spice` (the copies are not
kept):

| DMP held by | step_mv | zero_charge_fc | up_down_pct | operating points |
|---|---|---|---|---|
| the HOLD buffer's two stages, always on, 1 pF | 13.3 to 16.4 | 1.15 to 2.17 | 0.92 to 4.98 | the loop bench's pump deck at 27 C fell back from source stepping, with 2000 iterations a step too |
| a one-stage follower of VMID, 25 uA, 1 pF | 13.7 to 14.7 (tt 125 C, ff) | 1.16 to 2.18 (tt 125 C, ff) | 5.04 at ff, 125 C | the pump bench at tt, -40 C fell back |
| a divider from VDD, 20 k, 2 pF, behind a PMOS switch on PG | not read | | | the loop bench's filter deck fell back |
| the same divider, no switch | 13.3 to 16.5 (tt, ss) | 1.29 to 1.95 (tt, ss) | 1.00 to 3.22 (tt, ss) | the loop bench passed; the pump bench at ff, -40 C fell back at 32 of its 48 points |

Every holder met the 20 mV. None left every bench's operating point to source stepping, which
the benches refuse (notes/bench-op-fallback.md), and the one-stage follower missed up_down.
With the dump at VMID the up current at VCP = 0.40 V, ff, 125 C rose 1.4 %: the source's rest
level moved with its dump drain, so an up pulse no longer begins by charging SOURCE. The sink's
deficit there (85.8 against 92.1 uA at code 15) is what up_down's margin rests on.

Two side trials through the same bench at ff: with the one-stage follower, a smaller
reference shift xrn and xlnr (8 k and 9 k for 10 k) lowered SINK and the sink's current with
it, up_down 7.37 and 5.95 % at 125 C; with the divider, low-Vt NMOS cascodes gave step_mv 26
to 34 mV and zero_charge 3.8 to 5.7 fC.

A development deck found the holders' trouble: the loop bench's 27 C pump deck solved by
source stepping with the two-stage buffer present and the dump cascodes on the rails, and
failed once the cascodes' drains were on DMP (deck not kept).

**Fix.** None landed: `ip/cp.spice` keeps its dump to the rails, and `pump-steered-step`
stays in `signoff/pending`. A third attempt needs a holder of DMP whose operating point the
benches' source stepping finds at every corner, or a way to lower the cascodes' drain pull
that keeps their gate charge.
