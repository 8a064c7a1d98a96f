# bench: the PFD noise deck's operating point took minutes, or fell back

**What failed.** The model bench's PFD noise deck (`pfd_noise_deck` in benches/noise.py) runs
six `.noise` analyses, one for each PFD switching node, each from its own operating point. In
the sign-off run of 4d7338f its source stepping failed at tt and ss, 125 C, with 2000
iterations a step, so no jitter was printed there. With 50000 iterations a step (commit
f5dc954) it passed, but the model bench at tt, 125 C spent over 30 minutes in that one deck,
and 5 minutes at tt, -40 C (the model bench on the first cut of the CI-time work, run by
`signoff sim signoff/sicring.toml model --corner tt`).

**Cause.** With REF and DIV still and HOLD low, the PFD has three DC states: both flip-flops
clear, or either one set (UP or DN high; the reset gate clears them only when both are set).
At 200 iterations a step, source stepping failed in all six analyses at tt, 125 C, and it
failed the same way with the bias block and pump left out, so the flip-flops and not the bias
block hold it back. A `.nodeset` on the flip-flops' outputs did not help: with `noopiter`
ngspice starts at source stepping, which does not use the nodesets. HOLD high holds the
flip-flops clear; with it and a `reset` before each analysis (from the last analysis's
solution source stepping failed again) all six passed at tt, 125 C, but at ss, 125 C, 1.71 V
source stepping still failed on the PFD and its clock buffers alone. Dynamic gmin stepping
passed there in all six, and its operating point held the bias block in the state that source
stepping finds for the bias block and pump without the PFD (VMID 0.68596 V, IBCP 0.91312 V in
both). These runs used scratch copies of the deck from that model run, which are not kept.

**Fix.** The PFD noise deck holds HOLD high (both flip-flops clear, the pump's steering
parked), solves each analysis's operating point by gmin stepping from a `reset`, and first
prints VMID, UP and DN from an `op`. The bench fails the run if VMID is over 50 mV from
0.70 V, the wrong state that gmin stepping can find for the bias block elsewhere
(notes/bench-bias-operating-point.md), or if UP or DN is not low. At the six model points
(tt, ss and ff at -40 and 125 C) the deck then passed at the first try in 3 to 6 s, with VMID
0.686 to 0.716 V. The PFD's switching nodes are read in the state they hold between edges in
lock, both flip-flops clear, which the clear now holds in place of the flip-flops' own
latches; the pump's inputs load UP, UPB, DN and DNB with the same gates either way.
