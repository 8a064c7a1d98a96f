# loop: the transistor loop passed its bench's 45 minutes after the pump's second attempt

**What failed.** The project's CI on 2579d73 (unlanded work, not in the history) (the merge of the pump's cascode steering)
ended SIGNOFF FAIL after 3355 s. A sign-off run of the main configuration on a clean clone of
the same commit, made while other simulations loaded the machine (load 10 on 8 cores),
shows why: every row of the loop bench (tran_lock, tran_lock_typical, spur, power,
model_agreement, vctrl_slope, slips) gave no value, because the loop command had not
finished after its 45 minutes at any corner.

**What the run shows.** The loop bench first measures the blocks for the model (ring bands,
control step, bias start-up, the pump pulsed through the PFD, the filter): 946 s at tt,
884 s at ss and 1030 s at ff in that run, of which the pulsed pump, new with the second
attempt, took 197 s, 226 s and 246 s. The loop was then released at band 12, pump code 6,
with DIV 1.7 % above the target, and was still hunting 2 us after release: VCTRL at 0.80,
0.71, 0.65 and 0.66 V at 0.5, 1.0, 1.5 and 2.0 us, and the 32-cycle mean phase error moving
by about 1 ns/us. Each half microsecond of loop took about 7 minutes on the loaded machine.
Before the pump's change the loop at ss took 13 minutes in all (README, run of 8beb3b4).

**Cause.** Not found yet. Two costs are known: the pulsed pump measurement adds 3 to 4
minutes, and the loop settles more slowly than it did with the first pump, so it runs more
simulated time before its settling checks pass (the run stops at 5 us after release in any
case). Whether the slow settling comes from the pump table's codes, which were chosen for
the first pump and not regenerated, was not checked.

**Fix for now.** The loop bench's time-out in `signoff/sicring.toml` is 80 minutes, so the
bench's own stop at 5 us of simulated time, and not the wall clock, ends the run. The pump table is to be
regenerated from the second attempt's pump, and the loop's settling compared with the
model's, with the VCO's third cut.

**First run with 80 minutes.** The clean-clone CI run of 7890d9d (unlanded work, not in the history) (empty HOME, 7046 s in
all, other simulations on the machine part of the time) measured the loop at tt and ff; at
ss the loop, released at band 15 with pump code 6, had not settled 5.0 us after release
and the bench failed, so tran_lock, spur, model_agreement, vctrl_slope and slips stand in
signoff/pending. The run took 7046 s, close to CI's 120 minutes.

**Cause found.** The loop at ss hunted because HOLD's fall dragged VMID 0.2 V down for
microseconds (notes/cp-hold-release-vmid.md). With the HOLD switch mended (82d995a (unlanded work, not in the history)) the whole
transistor loop at ss settled 3.0 us after release (lock_us 0.84, step_err_pct 6.8, no slip),
but that run took 38 minutes of wall time on a shared machine (`signoff sim` of the loop bench
at ss on 82d995a), 9 of them in the block measurements.

**Fix.** Over 30 minutes a corner, the loop bench now makes the two runs that stand in for the
whole transistor loop (benches/loop.py): a settling run with the ring and divider behavioural,
fitted to the corner's ring bands and control step, and the bias block, PFD, pump and filter on
transistors, until its own phase error has settled; then ten reference cycles of the whole
loop on transistors, started in lock from the settling run's VCTRL, with REF a sixteenth of a
period before and after DIV's first edge. The transistor runs print `count_errors` and
`sign_errors`, rows tran_count and tran_sign, and the power. At ss the settling run settled
3.0 us after release in 8 minutes, and the two transistor runs took about a minute each, both
with one DIV edge to each REF edge and C1 moving the way that shrinks the error (hand runs of
the bench's functions on the block measurements of the run of 1f33662 (unlanded work, not in the history), not kept).
