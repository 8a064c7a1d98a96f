# bench: a ring started from one forced stage ran slow for tens of nanoseconds

**What failed.** The ring and loop decks now start the ring from an initial condition and not
from a 100 uA current kick on RP. The first form held only the first stage's outputs, at
1.6 V and 1.0 V. At ss, -40 C, 1.71 V, band 8 at VMID, the ring bench read 828.7 MHz where
the kicked deck read 839.8 MHz (1.3 % slow), and its operating point fell back to the
second try's 2000 iterations a step. A 250 ns run of the same deck showed the ring at
822.6 MHz 3 ns after the start and at its settled 841.3 MHz only after about 40 ns, with
VBP 5 mV and NTAIL 7 mV off their settled levels at 3 ns (hand runs of the ring bench's deck,
not kept).

**Cause.** With one stage forced 0.6 V apart, the operating point switches the other two
stages fully: the third stage's outputs sat at 1.71 V and 0.20 V. Released from there, the
ring leaves a deep overdrive, and its large first swings couple into the tails' gate line
and the bank gate line, which then take tens of nanoseconds to recover. The bench reads
frequency from 3 ns on.

**Fix.** `ring_start` in `benches/blocks.py` holds every ring node near the ring's common
mode (0.23 V under the supply) for the operating point and splits only the first stage's
outputs, 50 mV each way. The same point then reads 839.95 MHz with no fallback (tt, band 8:
918.85 MHz, against 918.1 MHz settled). The levels follow the parameter `vring`, which the
ring bench sets with `alterparam` before each point's reset, because its points change the
supply within one session.

ngspice with KLU handled the `.ic` rows correctly here: the same deck without KLU gave the
same frequencies to 0.01 %, so the ring decks keep KLU.
