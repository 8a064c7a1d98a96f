# pfd: flip-flop output held low at ff

**What.** With dfrtp_1 and a cross-coupled pair (0.42/0.3 um) between the
inverted and the passed copy of each flip-flop output, the ff characteristic
run (deck not kept, ff) measured nothing: QU rose to 0.56 V and no further,
RSTB never fell, UP and DN stayed low (deck not kept, ff).

**Cause.** The cross-coupled pair hangs on Q through the always-on pass gate.
At ff and -40 C its NMOS, holding the passed node low, was stronger than
dfrtp_1's hvt output PMOS, so the flip-flop's Q could not win the fight. At tt
and ss it did win, only slowly; with dfrtp_2 it had won at ff too.

**Fix.** No cross-coupled pair: Q sees only an inverter and a minimum pass gate,
and the edges are aligned by sizing alone (note on UP/UPB skew). The ff
characteristic now runs like the others: minimum pulse 231 ps, skew 4.3 ps
(deck not kept, ff).
