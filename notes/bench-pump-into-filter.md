# bench: the pump measured into an ideal VCP

**What failed.** The pulsed pump deck, the pump noise deck and the PFD noise deck held VCP with
an ideal source, the filter's AC deck drove VCP with an AC voltage, and IBVCO, IBDIV and IBBUF
were 0.7 V sources. The ideal VCP hid the pump's loss of pulsed current to its steered nodes
(notes/cp-steered-node-charge.md): 47 to 51 uA at code 6, tt, against 36 to 42 uA into the
filter.

**Cause.** An ideal source takes VCP's ripple away, and with it the charge that the steered
nodes carry off to VD.

**Fix.** `benches/pump.py` drives the lf block through a zero-volt ammeter, with the VCO's
level-control gate on VCTRL, and ends the unused bias lines in their blocks' input diodes. A
transient's window point is an initial condition on the filter's nodes. An AC or noise run
has none, so a 1 Gohm path from a trimmed source sets it: an operating point through 1 ohm
reads the current the pump puts into VCP, the source is set to carry it through 1 Gohm, and a
secant step corrects for the idle pump's own output conductance, which is of the same order.
The run fails if VCP lands over 2 mV from 0.70 V. With UP and DN both on the pump's mismatch is
microamperes, so its trimmed source sits hundreds of volts from VCP; it still adds under a
thousandth of C1's admittance from 10 kHz up. The pump noise is read as the input-referred
noise current at VCP, less the filter's and the path's own shares.
