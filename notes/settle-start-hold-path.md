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
| 3: PBG's amplifier with twice the tail (settle decks of the model bench run alone, harness not kept) | as 2; `vcobias` with xvt 32/8 and xvpa, xvpb 4/1 | 16.7 | 12.0 | 13.5 | 6.7 | 15.6 | 4.9 |

In attempt 1 VMID was 106 mV high when the window opened at ss, 125 C and VCTRL followed it within
6 mV, which left 20 % of a count. In attempt 2 the start misses at ss, -40 C alone, where the ring
runs at 767.5 against 828.3 MHz (7.3 % slow). There VMID is 3.3 mV above its settled value and VCTRL
follows it within 0.2 mV, which together make about 0.3 % of the error. The rest is the VCO's bias
lines: PBG, 86 mV short at that window at ss, -40 C, 1.71 V in the bias bench
(notes/bias-vmid-start-overshoot.md), feeds the tail line, which takes 55 % of it: 12 % of PBG is
about 6.8 % of the tail current, close to the whole error if the frequency follows that current.

This note said before that the switches 8 to 4 and 8 to 12 stay within 2.7 % of a count at every
point in attempt 2. That does not hold: the same decks on attempt 2's cells at ss, 125 C (harness
below) give -7.4 % for 8 to 4 and -11.9 % for 8 to 12, with the start at 22.4 % as in the model
bench. The model bench's run of b849312 is no longer on disk, so where the 2.7 % came from can't
be read again; the switches are under 25 % in every run made since.

**Cause of attempt 2's miss.** Saved from the bias bench at ss, -40 C, 1.71 V (a copy of its deck
with the waveforms written, not kept), PBG falls from 1.10 V at 1.3 V/us at first and 0.5 V/us near the
end, and reaches its settled 0.233 V only 1.4 us after PDB: a slew. PBG is the output of the VMID-over-R
amplifier (xva, xvb into the mirror xvpa, xvpb), whose 10 uA tail (a fifth of IB, itself 31.7 uA
at that corner) is all that pulls PBG down onto the gates of its copies: the tail line, the
replica mixes, NBG's source, the bank servo's tail and the level control's tails in the VCO. At the
other corners PBG is either higher (less to slew) or its tail larger, so it lands in time.

**Attempt 3.** The amplifier's tail is twice as wide (xvt 32/8, 20 uA at tt) and its mirror load
twice as wide (4/1) so that the mirror keeps its overdrive; nothing else moves. At the bias bench's
twelve points (a copy of the bench with the cells swapped, not kept), PBG is within 0.001 to
0.71 mV of its settled value when the first window opens (0.003 to 85.9 mV before), its settled
value moves by under 0.1 mV, it undershoots by at most 2.8 mV on the way, and VMID's start stays
within 2.72 mV. A four-times tail (with a twice-wider pair) gave 0.67 mV at ss, -40 C but undershot
by 19 mV, so the two-times tail was kept. `benches/vmid_op.py` reads VMID 0.6831 to 0.7165 V at
the ring bench's operating point at all 18 points with the new cell.

The settle decks then ran alone at the six model points (a harness that calls
`benches/settle.py`'s start_settling and finish_settling with the model bench's cells and the
corner's header, not kept; the same harness on attempt 2's cells gave the model bench's 22.4 % at
ss, 125 C). Start / switch 8 to 4 / switch 8 to 12 in % of a count:

| point | start | 8 to 4 | 8 to 12 |
|---|---|---|---|
| ss, -40 C | 16.7 | -0.3 | -1.6 |
| ss, 125 C | -1.8 | -5.2 | -12.0 |
| tt, -40 C | 13.5 | 0.1 | -0.5 |
| tt, 125 C | 3.3 | -2.5 | -6.7 |
| ff, -40 C | 15.6 | 0.3 | -0.2 |
| ff, 125 C | 4.9 | -1.9 | -4.9 |

At ss, -40 C the ring runs 830.5 against 828.4 MHz when the window opens, 0.26 % fast. At tt, -40 C
the first run of the switch 8 to 12 lost its operating point: source stepping failed with 200
iterations a step and the pseudo-transient after it failed too, which the bench read as an error
and not as a fallback, so it never ran the deck again with 2000 iterations, as it does for a plain
fallback. `benches/spice.py` now takes a run whose first error is the fallback as fallen back
(tests/test_benches.py: a lost fallback runs again, a second loss fails, an error before the
fallback fails at once); with 2000 iterations the same operating point solved in 26 s.

**State.** Attempt 3 meets the row at the six model points in these runs; the clean-clone
`.ci/run` that lands it is the row's record (README). What is left at the window is the start's
slow tail: at ss, 125 C the start's fit leaves +0.23 % of the frequency with an 8 us time constant
at 2.9 us, which the model's search carries into the later windows, and the lock row judges.
