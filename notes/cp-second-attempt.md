# cp: second attempt, steering at the cascodes' gates

The pump's legs (five NMOS and five PMOS groups of 5 uA units, four always on and 1, 2, 4 and
8 by code) share one drain node a side, SINK and SOURCE. Two identical cascodes hang from each:
one to VCP, one to the opposite rail. Their gates switch between VSS (VDD) and a buffered bias
line, VBNS (VBPS), so whichever cascode is on holds SINK (SOURCE) one Vgs under its gate. The
node carries the same charge in both states and shares none with VCP, which is what the
multiphase PLL paper's pump does with its cascode-connected output transistors (section II,
Fig. 4). Idle legs have their mirror gates at the rail, as before.

The lines are copies of the references built at the steering cascodes' density (25 uA in half
their width), each buffered by a 50 uA source follower with a one-unit replica and 8 pF of MIM
capacitance. The references' own cascodes have that density too, so SINK sits at N0 and SOURCE
at P0S at the table's codes, over corners and temperature
(notes/cp-cascode-gate-lines.md). Both phases of each steering input come from UP (DN) alone,
with a weak cross-coupled pair to make them cross together, and each cascode's turn-on driver
is the strong one (notes/cp-steering-input-skew.md). The dump follower is gone; HOLD still
steers both sides away and ties VCP to VMID through the same two-stage buffer, whose output is
now parked on VMID while HOLD is low.

## Figures

Pump bench (`signoff sim signoff/sicring.toml pump --corner X -j 2`), sign-off runs of commit
774fbce (unlanded work, not in the history), all 16 codes at 0.40, 0.70 and 1.00 V; the table uses codes 5 and 6.

| point | zero_charge_fc (table codes) | up_down_pct (table codes and 0, 15) | up_down, table codes alone | gain_pct (table codes) | step_mv |
|---|---|---|---|---|---|
| tt, -40 C | 1.15 (code 5, 0.40 V) | 3.60 (code 0, 1.00 V) | 2.23 | 3.76 | 21.7 |
| tt, 125 C | 1.90 (code 5, 0.40 V) | 4.58 (code 15, 0.40 V) | 2.80 | 6.76 | 21.9 |
| ss, -40 C | 1.57 (code 5, 0.40 V) | 2.62 (code 0, 1.00 V) | 1.25 | 3.72 | 22.6 |
| ss, 125 C | 1.71 (code 5, 0.40 V) | 5.24 (code 0, 1.00 V), missed | 2.34 | 5.63 | 23.6 |
| ff, -40 C | 1.17 (code 6, 1.00 V) | 4.11 (code 0, 1.00 V) | 2.62 | 4.78 | 22.1 |
| ff, 125 C | 2.24 (code 6, 0.40 V) | 7.45 (code 15, 0.40 V), missed | 4.47 | 8.60 | 22.0 |

`gain_pct` is the larger distance of the pulsed up and down currents from 5 uA x (4 + code)
scaled by the reference current that the bias block delivered (`iref_ua`, 20.8 to 29.2 uA):
the pump's own error. `nominal_pct`, the same against the unscaled design current over every
code, is 3.8 to 25.7 %, most of it the reference's spread, which follows 1/R by design so that
Icp x R1 stays a resistor ratio. `step_mv` replaces attempt 1's `rest_mv`: with no switched
node on VCP, what matters is how far SINK or SOURCE moves between rest and its side's net
pulse, since that charge times the node's capacitance (100 to 170 fF, the on cascode's Cgs
included) is what the filter sees. SOURCE moves 22 to 26 mV at 1.00 V, 16 mV/V of the PMOS
cascode's drain pull; SINK moves 8 to 21 mV, most at 0.40 V.

Attempt 1 (sign-off runs of a44ee3c (unlanded work, not in the history), notes/cp-zero-width-charge.md and
notes/cp-up-down-pulsed.md) gave zero_charge 2.65 to 8.00 fC, missed at all six points, and
up_down 3.3 to 16.1 %, missed at five, with the pulsed current 8 to 42 % under nominal
(notes/cp-steered-node-charge.md).

## Rows still missed

up_down is missed at two points, each at an end of the range, never at the table's codes:

- ff, 125 C, code 15 at 0.40 V: 7.45 % (91.7 uA up, 85.1 uA down), 2.45 points over; code 0
  there gives 5.66 %.
- ss, 125 C, code 0 at 1.00 V: 5.24 % (15.6 uA up, 16.4 uA down), 0.24 points over.

Both come from the cascodes' density changing with the code while one pair serves every code.
At code 15 the sink's cascode carries 95 uA, so SINK sits about 50 mV under N0 and the 400 ps
net DN pulse, which takes VCP about 40 mV under 0.40 V on C2, leaves the cascode too little
Vds. At code 0 the source's cascode carries 20 uA, so SOURCE sits low and the net UP pulse,
which takes VCP over 1.00 V, does the same at the window's top. Development decks (not kept)
showed the trade: wider sink cascodes (30 and 40 um), a higher N0 (resistor 11 to 13 k in place
of 10 k) or the bit-3 legs on their own cascode pair each brought code 15 at 0.40 V under 5 %,
but raised the zero-width charge at code 6, 0.40 V, ff, 125 C to 2.5 to 3.7 fC or moved the miss
to code 15 at 1.00 V; a cascode pair for every leg doubled the gate charge and gave 8 to 12 % at
0.40 V. The zero-width charge is met at every point, with 0.26 fC to spare at ff, 125 C.

## In the loop model

The model bench at tt, 125 C (`signoff sim signoff/sicring.toml model --corner tt -j 2 --at
temp=125`, commit 173dc94 (unlanded work, not in the history), whose pump netlist is that of 774fbce) reads the pump at 40.7 and
40.8 uA up and down at code 5 and VMID, 40.1 and 39.1 uA at 0.40 V, 40.0 and 40.8 uA at 1.00 V
(`pump_up_down_pct` 2.51, `pump_nominal_pct` 14.6 against an IREF of 23.2 uA). The loop rows
there: bandwidth 1.78 to 2.00 MHz, peaking 1.75 dB, phase margin 64.1 degrees, lock 13.8 us,
all met; jitter 55.7 ps, missed, of which the pump gives 0.98 ps and the VCO's bias 51.8 ps.
The pump table (`model/pump_table.json`) was derived from attempt 1's pulsed currents, 8 to 42 %
lower than these, so the loop gain per band has risen with this pump; the table has not been
derived again, and the bandwidth rows at the other corners have not been run with it.

## Cost

The lines take 165 uA (two copies, two replicas, two 50 uA followers), the references 55 uA,
and both legs' currents now run from VDD to VSS whether steered or not: about 325 uA at code 6,
against about 220 uA in attempt 1. The two 8 pF line capacitors are 63 x 63 um of MIM each.
