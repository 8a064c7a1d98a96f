# pump: dump followers, with the loop bench's decks started from the pump's own operating point

The control window allows the pump's steered nodes (SINK, SOURCE) 20 mV between rest and their
side's net pulse. With the dump cascodes' drains on the rails they move 21.7 to 23.6 mV over the
table's codes (`step_mv` of the pump bench on main). This is attempt 4. Attempts 1 to 3 are in
notes/cp-steered-step-longer-cascode.md, notes/cp-steered-step-dump-node.md and
notes/cp-steered-step-followers-and-widths.md. Attempt 3 met the step, but the loop bench's
operating points fell back from source stepping. This attempt keeps attempt 3's circuit and
changes how the loop bench's decks solve their operating points.

## Design

The pump takes attempt 3's form 1 (07313ad). The sink's dump cascode xsdr ends on its own node
DS and the source's xsur on DU, not on the opposite rail. An NMOS 2/1 from VDD with its gate on
VDD (xsds) holds DS one Vgs under VDD, and a low-Vt PMOS 20/0.5 to VSS with its gate on VSS
(xsus) holds DU one Vsg above VSS. A 250 k resistor beside each (xrds, xrdu) gives the node a DC
path while its follower is off. Each dump drain then sits within about 0.5 V of VCP, so its pull
on SINK or SOURCE changes little between rest and pulse.

Form 1 was chosen over form 2 (dump cascodes 2.5 and 4 % narrower than their partners) because
it has more margin. Over attempt 3's six points form 2 left 1.3 mV on the step and 0.07 fC on
zero_charge, against 3.7 mV and 0.49 fC for form 1.

## Operating points of the loop bench's decks

With form 1 the loop bench's filter deck fell back from source stepping at tt and its settling
deck at ff (attempt 3). Source stepping in these decks is marginal with main's pump too, so the
decks now start from the pump's own operating point:

1. A reference deck (`pump_reference` in benches/pump.py) holds the bias block, the pump with UP
   and DN low from sources, and the filter with the VCO's input load, as the pump bench places
   them. VCP is held by initial conditions at the deck's window point, or, for the settling
   deck, left to the pump's HOLD buffer. It solves by source stepping alone, and a fallback
   fails it as it fails every bench deck.
2. The filter, settling and lock decks carry `.nodeset` cards for the reference's nodes in the
   pump, the bias block and the filter, and for VMID, IBCP, VCP, VCTRL, UP, UPB, DN and DNB.
   A deck leaves out the nodes that it drives from a source or sets by an initial condition.
   Their options drop `noopiter`, so ngspice tries Newton's method from the nodesets before
   source stepping. The lock decks also drop `gminsteps=0`, because Newton's method fails there
   on the ring and divider, which have no nodesets. Dynamic gmin stepping then comes next.
3. Each deck's operating point is checked on every node that it was given a nodeset for (97 to
   101 nodes). A node more than 5 mV from the reference fails the bench (`PUMP_OFF`). The filter
   deck writes its operating point, the settling deck's is solved again by a batch run of the
   same deck (the session's `.save` list leaves the pump's nodes out of its own), and the lock
   decks save the nodes and read them at the transient's first point.

A deck that falls back to ngspice's pseudo-transient still fails (notes/bench-op-fallback.md).
In the loop bench runs below the decks solved as follows:

| deck | reference | solved by | worst node off the reference, tt / ff / ss |
|---|---|---|---|
| filter | HOLD low, VCP at 0.70 V | Newton's method from the nodesets | 0.033 / 0.265 / 0.024 mV |
| settling | HOLD high, VCP on the HOLD buffer | Newton's method from the nodesets | 0.017 / 0.688 / 0.082 mV |
| lock_align, lock_lag, lock_lead | HOLD high, VCP at the locked VCTRL | dynamic gmin stepping | 0.039 / 0.001 / 0.011 mV |

Note these points, found with development copies of the bench's decks (not kept):

- ngspice applies a nodeset only in a solve's first iterations, scaled by the supply factor,
  which source stepping starts at zero. A deck that solves by source stepping alone gets nothing
  from its nodesets.
- The `optran` command that the benches give in every control section overrides `noopiter`
  with its first flag. benches/spice.py sets that flag to 1 for a deck with nodesets and keeps
  it at 0 for every other deck.
- The settling deck's Newton's method failed with nodesets on the pump, bias block and filter,
  and converged once UP, UPB, DN and DNB had them too.
- A nodeset list that took in nodes driven by sources (VDD, HOLD, the code pins) broke the
  operating point with KLU's warning "The needed element doesn't exist in the matrix", so the
  decks leave such nodes out.
- With nodesets on both ends of the 0 V ammeter between VCP and VCPF, the settling deck at ff
  solved to the filter at -0.64 V against VCP's 0.716 V, which breaks the ammeter's equation.
  The first loop bench run at ff started its settling run from there and was stopped. VCPF has
  no nodeset now, and the check covers the filter's nodes, which catches such a point. The
  loop bench at tt, which had started from a sound point, was run again after this change and
  gave the same figures.
- At tt, a lock_align deck (band 8, code 5, VCTRL 0.70 V) solved by gmin stepping agreed with
  the same deck solved by source stepping within 0.095 mV on all 324 node voltages.
- With main's pump, the filter and settling decks solved by Newton's method at tt and ff and
  landed within 0.27 mV. The loop bench itself was not run on main's pump.

## Results

The pump bench's figures are the largest over the table's codes (5 and 6) at 0.40, 0.70 and
1.00 V, from `signoff sim signoff/sicring.toml pump --corner tt` (and `ss`, `ff`) on this change.
The step's limit is the control window's 20 mV, zero_charge's 2.5 fC and up_down's 5 %. The
last two columns are printed over all 16 codes and not judged.

| point | step_mv | zero_charge_fc | up_down_pct | step_all_codes_mv | zero_charge_all_codes_fc |
|---|---|---|---|---|---|
| tt, -40 C | 11.22 | 1.356 | 1.639 | 11.97 | 1.679 |
| tt, 125 C | 15.49 | 1.722 | 3.074 | 16.44 | 3.454 |
| ss, -40 C | 10.38 | 1.942 | 0.866 | 10.56 | 2.004 |
| ss, 125 C | 16.28 | 1.570 | 2.394 | 16.83 | 3.961 |
| ff, -40 C | 12.86 | 1.143 | 1.809 | 14.00 | 2.697 |
| ff, 125 C | 16.26 | 2.011 | 4.511 | 17.57 | 3.514 |

The loop bench's figures come from `signoff sim signoff/sicring.toml loop --corner tt` (and
`ff`, `ss`) on this change. Every row that they print was met.

| figure | tt | ff | ss |
|---|---|---|---|
| band, pump code | 11, 5 | 3, 5 | 15, 6 |
| vctrl_slope_mv_us | 0.0334 | 0.0547 | 0.0009 |
| slips | 0 | 0 | 0 |
| lock_us | 0.2638 | 0.3117 | 1.6398 |
| phase_offset_ps | -10.83 | +4.67 | +4.88 |
| spur_dbc | -69.018 | -66.104 | -74.595 |
| step_err_pct | 3.814 | 4.957 | 2.050 |
| count_errors | 0 | 0 | 0 |
| sign_errors | 0 | 0 | 0 |
| power_mw | 13.198 | 14.381 | 12.218 |

## Why it landed

The step is met at every corner and temperature end with zero_charge and up_down met, as in
attempt 3. The decks that fell back now reach their operating points by Newton's method from a
point within millivolts of the solution, or by gmin stepping, and need no path up from zero
supply, which is where source stepping was marginal. The check against the pump's own operating
point, which source stepping finds in the reference deck, keeps a deck from starting in another
state of the bias block, the pump or the filter.

Over all 16 codes, which no row judges, the zero-width charge reaches 3.96 fC at ss, 125 C,
over 2.5 fC at codes 11 to 15 at 1.00 V, against 1.87 fC with the rails (attempt 3). The
up/down mismatch reaches 6.61 % at ff, 125 C, over 5 % at codes 0 and 8 to 15 at 0.40 V,
against 7.41 % on main (review row RS-8). The rows judge the table's codes alone, so a pump
table that moves to those codes would miss them.
