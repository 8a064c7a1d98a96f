# cp: up/down mismatch over 5 % into the filter

**What failed.** The pump bench's `up_down_pct` (table codes 5 and 6 and the range's ends,
codes 0 and 15, at 0.40, 0.70 and 1.00 V) printed 6.5 and 10.2 % at tt, 3.3 and 16.1 % at ss,
6.7 and 7.3 % at ff, -40 and 125 C (sign-off runs of a44ee3c (unlanded work, not in the history)). Code 0 gives the worst at tt,
ss, -40 C and ss, 125 C (16.1 % at 1.00 V: 14.5 uA up, 12.3 uA down). Over the table's codes
alone the worst is 5.6 % (ff, 125 C, code 5, 0.40 V) and every other point is within 4.2 %.

**Cause.** Not isolated. The currents into the filter are 8 to 42 % under nominal
(notes/cp-steered-node-charge.md), and that loss depends on the steered nodes' capacitance,
which differs between X (NMOS cascodes) and Y (PMOS cascodes twice as wide); at code 0 the
lost charge is the largest share of the pulse.

**State.** Open; the up_down row is missed. It is expected to close with the loss itself.

**Update.** With the second attempt (notes/cp-second-attempt.md) `up_down_pct` is 3.60 and
4.58 % at tt, 2.62 and 5.24 % at ss, 4.11 and 7.45 % at ff, -40 and 125 C (sign-off runs of
774fbce (unlanded work, not in the history)), within 4.5 % over the table's codes everywhere; the two misses are at the range's ends
(notes/cp-window-edge-codes.md).
