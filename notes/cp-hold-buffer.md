# cp: VCTRL off VMID during the band search

What: with a one-stage follower (low-Vt PMOS pair, 100 uA tail) behind the HOLD switch,
VCTRL was 13 mV under VMID 1.28 us after power-up with the filter at 0 V, 7 mV over it
after 2.9 us, and 86 mV over it 160 ns after HOLD returned with the filter at the window's
top (development decks at tt, not kept). The band search counts
from 160 ns after each trial code; at 250 MHz/V one count (1.6 %) is 64 mV, so the error
reached about a count.

Cause: a one-stage follower's output impedance is 1/gm, about 1.5 k, against R1 = 12.5 k
that carries C1's charging current for several microseconds.

Fix: a two-stage buffer (25 uA first stage, 75 uA common-source second stage, 1 pF Miller
capacitor; still off while HOLD is low). The same run now gives VCTRL within 1.1 mV of
VMID at 1.28 us from 0 V, and within 1.4 mV 160 ns after re-entry from the top, at tt, ss
and ff (the same decks, not kept).
