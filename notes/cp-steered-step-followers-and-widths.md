# pump: dump followers and narrower dump cascodes met the steered-node step and broke the loop bench's operating points

**What failed.** The control window allows the pump's steered nodes 20 mV, and SINK and
SOURCE move 21.7 to 23.6 mV between rest and their side's net pulse over the table's codes
(`step_mv` of the pump bench, clean-clone `.ci/run` of 2ccdfad). This is attempt 3 at it.
Attempt 1, longer source-side cascodes, is in notes/cp-steered-step-longer-cascode.md, and
attempt 2, one dump node held near VMID, is in notes/cp-steered-step-dump-node.md. Two forms
were tried. Both met the 20 mV at every corner and temperature end with zero_charge and
up_down met, and both made decks of the loop bench fall back from source stepping, which the
benches refuse (notes/bench-op-fallback.md).

**Form 1: a follower for each dump (07313ad).** xsdr's drain went to its own node DS and xsur's
to DU. An NMOS 2/1 from VDD with its gate on VDD held DS one Vgs under VDD (0.56 to 0.77 V at
codes 5 and 6), and a low-Vt PMOS 20/0.5 to VSS with its gate on VSS held DU one Vsg above VSS
(0.58 to 0.91 V). A 250 k resistor beside each gave its node a DC path. The nodes share nothing
and have no loop. Without the resistors a development copy of the pump bench's deck fell back at ss,
125 C, VCP = 1.00 V, code 5. With them, such copies solved all 288 of the bench's points (16 codes,
three window points, six corner and temperature points) by source stepping on the first try.
The loop bench on 07313ad (`signoff sim signoff/sicring.toml loop`) failed at tt, where the
filter deck fell back with 200 and with 2000 iterations a step, and at ff, where the settling
deck fell back. It passed at ss.

**Form 2: narrower dump cascodes (b9f655c).** The drains stay on the rails. xsdr became 19.5/0.5
and xsur 19.2/1, against 20 um for their partners to VCP. The extra Vgs (Vsg) that a narrower
dump cascode needs for the same current moves its source against its drain's pull, so the
step's line over VCP keeps its slope and moves toward zero at the window's middle. The loop
bench on b9f655c failed at tt, where the filter deck fell back with 200 and with 2000 iterations
a step, and at ff, where the transistor lock deck (lock_align) fell back. It passed at ss
(phase_offset_ps -18.16).

The pump figures below are the largest over the table's codes (5 and 6) at 0.40, 0.70 and 1.00 V.
The rail figures at tt and at ff, -40 C come from `signoff sim signoff/sicring.toml pump` on
2e4b2e3, and form 2's at ff from `signoff sim signoff/sicring.toml pump --corner ff` on b9f655c.
The others come from development decks built with the pump bench's own deck code on a copy of
`ip/cp.spice` (not kept), which left out the junction areas of the changed devices. Where the
bench ran too, the two agree within 0.2 mV, 0.01 fC and 0.1 %. Neither the bench's logs nor
the development decks' show a fallback at these points.

| point | step_mv rail / form 1 / form 2 | zero_charge_fc rail / form 1 / form 2 | up_down_pct rail / form 1 / form 2 |
|---|---|---|---|
| tt, -40 C | 21.7 / 11.3 / 17.7 | 1.15 / 1.36 / 1.40 | 2.17 / 1.51 / 2.18 |
| tt, 125 C | 21.8 / 15.5 / 17.1 | 1.92 / 1.74 / 2.07 | 2.75 / 3.13 / 2.77 |
| ss, -40 C | 22.6 / 10.4 / 18.4 | 1.57 / 1.94 / 1.83 | 1.30 / 1.20 / 1.09 |
| ss, 125 C | 23.6 / 16.3 / 18.7 | 1.71 / 1.58 / 1.88 | 1.91 / 2.16 / 1.83 |
| ff, -40 C | 22.1 / 12.9 / 17.8 | 1.17 / 1.13 / 1.22 | 2.42 / 1.92 / 2.37 |
| ff, 125 C | 22.1 / 16.3 / 18.3 | 2.24 / 2.01 / 2.43 | 4.45 / 4.70 / 4.62 |

The sizes came from development decks at ff, 125 C, where zero_charge and up_down have least
margin. With form 1, a 20/0.5 NMOS follower (DS at 1.07 V) gave up_down 5.00 %, a 4/1 one (DS at
0.86 V) 4.86 %, and a standard-Vt PMOS follower (DU at 1.14 to 1.33 V) 7.62 %. Lowering DS raises
the sink's current at VCP = 0.40 V, where up_down is worst. With form 2, narrowing the dumps
trades zero_charge at 0.40 V against the step: 16/0.5 and 16/1 gave step_mv 16.5 and
zero_charge 3.22 fC, 16 and 18 um gave 12.5 mV and 3.04 fC, and 18 and 18.5 um gave 2.72 fC.
That is about 0.16 fC for each micron off the sink's dump and 0.09 fC for each micron off the
source's. 19.5 and 19.2 um left 0.07 fC of margin.

Over all 16 codes, which the rows print and do not judge, form 1 took the zero-width charge at
ss, 125 C to 3.95 fC against 1.87 with the rails, most of it at codes 10 to 15 and VCP = 1.00 V,
while its step stayed at or under 17.6 mV (development decks). Form 2 at ff, 125 C printed
zero_charge_all_codes_fc 2.61 and step_all_codes_mv 18.95 (the bench run on b9f655c above).

**What the fallbacks follow.** The tt filter deck solves the idle pump with the filter, VCP held
at VMID through the window path, with `op` and source stepping alone. Copies of it (not kept)
were run with changed pumps:

| pump in the tt filter deck | operating points that fell back (of 2) |
|---|---|
| main's | 0 |
| form 1 | 2 |
| form 1, the sink's follower alone | 1 |
| form 1, the source's follower alone | 2 |
| the source's dump drain on a plain resistor to VSS: 1 ohm, 100 ohm | 0 |
| the same, 3 k (DU near 60 mV) and 12 k | 1 |
| form 2, and six width pairs from 19.4 to 19.6 and 19.0 to 19.3 um | 1 or 2 |
| form 2 with the pump's seven MIM capacitors left out | 0 |
| form 2 with the HOLD buffer, or only its switch to VCP, left out | 0 |
| form 2 with BO parked on VDD while HOLD is low | 2 |

A MIM capacitor carries no current at DC, yet leaving seven of them out made form 2's deck
solve. The deck's source stepping is therefore marginal with main's pump, and changes that
leave its DC equations nearly or exactly as they were decide whether it converges. Any holder
of a dump node, down to a 3 k resistor, and a 2.5 % change of a dump cascode's width tip it.
This also fits attempt 2, where each of four holders broke some deck of the pump or loop bench.
The cause inside ngspice's source stepping was not found, since its log names no source level
at which it stopped.

**Fix.** None landed: `ip/cp.spice` keeps its 20 um dump cascodes with their drains on the rails
(both forms are reverted on the branch), and `pump-steered-step` stays in `signoff/pending` as out
of reach after three attempts, at 21.7 to 23.6 mV on main. Form 2 is the smallest change that
meets the step. It is the one to try again once the loop bench's decks solve by source
stepping with a changed pump, because with main's pump they solve only by a narrow margin.
