# settle: the start deck held VCTRL with a source, and the model read its curves past their ends

**What failed.** The settle row read 2453 % of a count at ss, -40 C on the drawn VCO (clean-clone
`.ci/run` of 5fe35ac). That deck held VCTRL at 0.70 V with a source while VMID overshot by up to
0.63 V, so the level control saw an input that the chip never sees. The start curve ended 20 ns
after the first window opened and the model's `Curve` read 0 past its end, so the search counted a
settled ring where the ring was still 3.3 % slow (ss, 125 C). The switch runs took their settled
value from cycles inside the window they judged.

**Cause.** In the chip VCTRL follows VMID through the pump's HOLD buffer and the loop filter from
their power-up state, so a VMID error reaches both inputs of the level control and mostly cancels
there. The bench's source removed that path. The model's curves stopped where the runs stopped,
and nothing said so.

**Fix.** `benches/settle.py` places the pump with HOLD high (UP and DN low), the loop filter and the
bias block's VMID from the top level. No source holds VCTRL, VCP or VMID. The start deck begins at
the operating point with PDB low and runs to 2.9 us after PDB rises, the end of the first 50 MHz
window. The switch decks start from the pump's own operating point (nodesets, checked within 5 mV)
and run to 1.5 us after the switch. Each band's settled frequency comes from a hold of that band
from the operating point at the same step. Each curve goes on past its run by an exponential fitted
to the run's last microsecond, and the bench fails where the fit misses by more than a tenth of a
quarter count (0.039 % of the frequency). The curves then reach 40 us, past the slowest lock, and
`model/params.py` refuses a read past a curve's end. The model's start curve is the measured start
with the reset band's switch taken out at the run's own time, because the model adds that switch
itself at each reference's time. The settle row is read in the model bench, which runs these decks at
its six points, and the ring bench's six settle-only points are gone. The step went from 40 to 50 ps:
at tt, 125 C the figures moved by under 0.8 % of a count (development runs, not kept).

**Attempts.** Figures in % of a count when the window opens, the worst of the start and the two
switches.

| attempt | bias block | ss -40 C | ss 125 C | tt -40 C | tt 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| 1: HOLD path, main's bias (development runs of the decks on a47b752, not kept) | VMID overshoots | the start's tail fit missed by 0.75 %: the ring still moved at 2.9 us | 20.0 | not run | 6.7 | not run | not run |
| 2: HOLD path, VMID without overshoot (signoff sim of the model bench on b849312) | 1bd7289 | 469.3 | 22.4 | 19.6 | 6.8 | 15.6 | 4.8 |

In attempt 1 VMID was 106 mV high when the window opened at ss, 125 C and VCTRL followed it within
6 mV, which left 20 % of a count. In attempt 2 the switches 8 to 4 and 8 to 12 stay within 2.7 %
of a count at every point, and the start misses at ss, -40 C alone, where the ring runs at 767.5
against 828.3 MHz (7.3 % slow). There VMID is 3.3 mV above its settled value and VCTRL follows it
within 0.2 mV, which together make about 0.3 % of the error. The rest is the VCO's bias lines: PBG,
86 mV short at that window at ss, -40 C, 1.71 V in the bias bench (notes/bias-vmid-start-overshoot.md),
feeds the tail line, which takes 55 % of it: 12 % of PBG is about 6.8 % of the tail current, close to
the whole error if the frequency follows that current. The ring's own
start is not the cause: every switch from a running band settles within 2.7 %.

The third attempt, a fast start for `vcobias`'s lines that holds PBG to its settled value when the
first window opens, belongs to the VCO's fourth cut and is not made here. The settle row stays in
`signoff/pending` with these figures. The lock row holds with the measured start: 14.08 us at every
model point in the same run.
