# vco: the triode replica ran out of headroom at ss, 125 C, 1.71 V

**What failed.** At ss, 125 C, 1.71 V the VCO gain fell to about 15 MHz/V: band 0 moved only
from 517 to 531 MHz between VCTRL 0.40 and 1.00 V (deck not kept).

**Cause.** A DC sweep of the level control (deck not kept) showed the triode gate VTRI already
at 0.14 V at VCTRL = 0.40 V and 0.09 V at 1.00 V: the replica diode (0.8 um wide) needed more
than VDD of gate drive for its 100 to 130 uA, so it and its NMOS mirror left saturation and
the triode loads sat fully on whatever VCTRL did.

**Fix.** A wider replica (2 um) and a smaller fixed share of its current, so VTRI stays above
about 0.3 V at the slow, hot, low-supply corner; the triode width follows the replica's lower
overdrive.
