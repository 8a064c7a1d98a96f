# bench: the held-ring noise decks lost their operating points once DIV carried the PFD's flip-flop

**What failed.** After the benches placed every block with its users' input devices as loads
(DIV ending in the PFD's DFF), the model bench at ss, 125 C printed no jitter: every
operating point of the frozen-ring noise deck at band 6 failed source stepping, and the
patient retry with 2000 iterations a step fell back to a transient operating point as well
(sign-off run of the model bench at d28d5e5 (unlanded work, not in the history), ss, 125 C).

**Cause.** The held decks pin the ring's nodes with sources, so DIV does not move. With DIV
still and D tied high, the flip-flop's slave latch has two stable states, and source stepping
finds neither. Run by hand, the failing deck fell back at 119 of its 120 operating points;
the same deck without the flip-flop solved all of them on the first try (decks not kept).

**Fix.** The held decks (`frozen_deck` and `control_deck` in benches/noise.py) leave DIV
without the flip-flop (`ring_circuit(..., held=True)`). DIV's load does not reach the ring's
nodes, whose noise these decks read. The running decks keep the flip-flop.
