# pfd: the detector paired the first edges after the close the wrong way

**What failed.** The loop bench at tt and ff slipped a cycle right after the close even with
REF running through HOLD (sign-off run of commit 17c0e6c on a clean clone: tt, band 5, pump
code 1, VCTRL from 0.706 down to 0.44 V, one slip; ff, one slip). DIV was 2 ns behind REF at
the close, yet DN stayed on from each DIV edge to the next REF edge, about 14 ns a cycle, so
the loop drove the ring the wrong way for about 150 ns (a probe of the same deck up to
180 ns with UP, DN and the PFD's reset saved; deck not kept).

**Cause.** A tri-state detector remembers which edge it is waiting for. During HOLD the ring
runs about 1 % off target, so its DIV edges walk through the reference period, and the
detector's pairing at the close was whatever that walk had left. Here it had DN set,
waiting for REF, so each DIV edge 2 ns after REF was read as 14 ns before the next one.
Clearing the flip-flops with HOLD alone is not enough: HOLD falls 0.3 ns after a REF edge,
which the cleared detector then misses, and the DIV edge that follows opens the same wrong
pairing.

**Fix.** HOLD resets both flip-flops of `ip/pfd.spice` (the reset gate is now a kit
AND-OR-invert), and HOLD falls on a falling edge of REF, half a period before the first pair
of edges the loop should compare: in `rtl/sicring_ctrl.sv` a falling-edge flip-flop delays
HOLD's fall (not its rise), and `benches/loop.py` releases HOLD 0.3 ns after the buffered
REF's falling edge. The same change removes the stale UP that a divider held in reset used
to leave at the close. With it the loop bench at tt (`make loop CORNER=tt`) starts with VCTRL
moving from 0.706 V toward its locked value: VCTRL stays within 0.651 to 0.748 V, the loop
locks 1.24 us after release, and the phase error follows the model's within 13.8 %
(step_err_pct), where the slipping run was 98.6 % apart.
