# vco: switching tail current with the band code made the band order non-monotonic

**What failed.** Tail units switched in by B2 and B3 (to keep the swing and stage gain up in
the fast bands) made the frequency fall at each B2/B3 carry at ss, -40 C, 1.71 V: at
VCTRL = 0.40 V band 2 gave 556 MHz and band 4 550 MHz, band 6 739 and band 8 715, band 10 903
and band 12 877 (deck not kept, constant-gm bench current). The binary band search
needs a monotonic code.

**Cause.** At tt the extra tail current only raised the swing at a fixed load conductance, but
in the slow, cold corner the ring runs with a large swing, where its delay is set by the charge
moved (C times swing over current), and the larger swing from the added current outweighed it.

**Fix.** The tail is fixed again (mirrored from IB only); the fast bands' gain is kept by the
wide input pair, and the band order is checked at every corner by the band overlap figure.
