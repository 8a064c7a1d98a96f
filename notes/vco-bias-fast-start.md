# vcobias: the line filters are not charged when the fast start ends

**What failed.** Once the line filters' capacitors were wired as capacitors (attempt 2 of the third cut,
notes/vco-mos-capacitor-wiring.md), a development deck at tt, 27 C, 1.80 V, band 8, VCTRL
0.70 V, with PDB rising at 10 ns (deck not kept) showed the VCO's lines far from their
operating point when the fast start ended at about 0.8 us:

| line | at 1.0 us | at 2.5 us | operating point with PDB high |
|---|---|---|---|
| NTAIL | 0.553 V | 0.566 V | about 0.81 V |
| PTAIL | 0.672 V | 0.659 V | about 0.34 V |
| vbpf | 0.450 V | 0.462 V | about 0.54 V |
| VREF | 1.799 V | 1.790 V | about 1.55 V |
| VMIDF | 0.986 V | 0.969 V | VMID, 0.70 V |

After the switches open, each line moves only with its filter's time constant (5 to 16 kHz),
so the ring is far from its frequency at the first count window, 1.15 us after PDB, and for
tens of microseconds after it.

**Cause.** Three things, each enough on its own:
- The tail line's only driver is its 27 uA diode, which needs about 0.9 us to charge 30 pF by
  0.8 V, longer than the whole fast start.
- VREF is the drain of eight bank units whose gate is VBANK. While vbpf, and with it VBANK,
  sits low during start-up, those units are fully on and hold VREF at VDD against their 54 uA
  sink, so VREF is charged to the wrong rail.
- VMIDF follows VMID during the fast start, and VMID overshot to 0.99 V between 0.6 and 0.8 us
  and came back to 0.74 V only after 2 us. The 20 pF of VMIDF is a new load on the bias
  block's VMID during start-up.

**Fix.** Not made in attempt 2. A fix needs a driver that charges each filter
in well under a microsecond (a source follower or a scaled copy of each line's driver, switched
in only during the fast start), VREF's replica taken from vbp before its filter so that it does
not start from the rail, and a fast start that ends after VMID has settled, or VMIDF taken
from a line that does not overshoot.
Attempt 3 (notes/vco-third-cut.md) drops VMIDF and VREF, shortens the filters to 60 to 80 kHz
and boosts the bank servo's tail during the fast start.
