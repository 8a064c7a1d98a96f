# cp: HOLD's fall pulled VMID down by 0.2 V, and the loop at ss hunted

**What failed.** The transistor loop at ss (band 15, pump code 6, released 1.1 % slow) had not
settled 5 us after release in the clean-clone CI run of 7890d9d (unlanded work, not in the history). A rerun of its deck to 0.82 us
with the bias and filter nodes saved (the loop bench's deck of 1f33662 (unlanded work, not in the history) at ss, not kept) showed
why: 2 ns after HOLD fell, VMID left 0.686 V, reached 0.48 V at 150 ns and was still at 0.53 V at
300 ns. VMID is the level control's reference, so the ring ran 2 to 3 % fast while VCTRL fell:
DIV overtook REF, DN pulses grew to 7.5 ns a cycle and VCTRL fell to 0.44 V before the loop
turned back.

**Cause.** While HOLD is low the HOLD buffer's output BO was parked on VMID (the fix of
cp-hold-output-leakage.md). As HOLD fell, the buffer's second-stage pull-down (75 uA) and the
1 pF Miller capacitor on BO pulled BO down, through the park switch, from VMID, whose source is
5.5 uA into 126 kOhm and 1.8 pF. The pull-down stops only when the minimum-size switch on BO1
has discharged the Miller capacitor.

**Fix.** The HOLD switch is two in series (BO to M, M to VCP), and only the middle node M, tens of
fF, is parked on VMID. BO floats with the buffer off, and the filter-side switch still has at most
the window's half-width across it. In the sign-off run of the loop bench at ss on 82d995a (unlanded work, not in the history) the
loop, released 1.0 % slow, had VCTRL at 0.733 V 0.5 us after release (0.491 V before the fix).
