# cp: steered nodes off VCP at the window's top, dump follower starved at ss, -40 C

**What failed.** With UP and DN low, X and Y rested 90 to 300 mV from VCP at 1.0 V (X at
-194 mV, Y at +96 mV at ss, -40 C, code 0), and 20 to 60 mV at 0.4 V, because VD itself sat
up to 58 mV off VCP. At ss, -40 C, 1.71 V and VCP = 1.0 V the follower's tail had 44 mV across
it and carried 7.9 of 23.5 uA. (DC operating points of the pump at tt, ss and ff, -40 and
125 C, codes 0, 5, 6 and 15; development decks, not kept.)

**Cause.** The dump switches' PMOS halves were 1 um long against 0.35 um in the VCP switches,
so a node's drop at rest differed from its drop when switched to VCP, and near 1.0 V the
standard NMOS halves were shut by their body effect. The follower's low-Vt PMOS pair needs
about 0.67 V of gate drive at ss, -40 C, which leaves its tail no headroom at 1.0 V from 1.71 V,
and its single stage let the idle currents' difference pull VD off by difference / gm.

**Fix.** Each VCP switch and its dump switch are the same gate (low-Vt NMOS 4/0.15, low-Vt
PMOS 8/0.35), so a node sits at the same drop at rest and when switched. The follower has two
stages (3 pF Miller capacitor with 2.5 k in series) and a PMOS pair whose 20 uA tail a device
gated by VBPC hands to an NMOS pair when the tail node nears VDD. The pump bench prints the
follower's least tail current: 16.7 to 23.5 uA at tt, ss and ff, -40 and 125 C, with 315 mV or
more across the tail (18.2 uA and 315 mV at ss, -40 C; sign-off runs of a44ee3c (unlanded work, not in the history)). VD now rests within 8 mV of VCP
(DC, development decks).

**Still open.** The gates are kept small (see notes/cp-steered-node-charge.md), so at 1.0 V,
where only the PMOS half conducts, a node rests I x 1.8 k off VCP at ss, -40 C. The pump bench
prints `rest_mv` over the table's codes (largest in size, at 1.00 V): 45 and 38 mV at tt, 91
and 58 mV at ss, 25 and 26 mV at ff, -40 and 125 C (sign-off runs of a44ee3c), over the
architecture's 20 mV; at 0.40 and 0.70 V every corner is within 26 mV.

**Update.** The second attempt (notes/cp-second-attempt.md) has no dump node and no follower:
the idle currents go to the opposite rail through a cascode each. `rest_mv` and the
follower's figures are gone from the pump bench; `step_mv` takes their place, the move of
SINK or SOURCE between rest and its side's net pulse, whose charge is what the filter sees.
