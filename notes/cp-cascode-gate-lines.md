# cp: cascode gate lines pulled by their own gate charge

**What failed.** The first cascode-steering decks switched each steering cascode's gate
between a rail and a bias line copied from the reference (the reference's resistor and diode
fed by a 25 uA mirror, 10 to 17 k, 2 to 15 pF). Over the pump bench's six cycles at tt, 125 C
the NMOS line fell 27 to 35 mV and the PMOS line rose 20 to 100 mV, and the pulsed up/down
mismatch reached 7 to 12 % at tt, 125 C and 9 to 17 % at ff, 125 C (development decks, not kept).

**Cause.** Each rising NMOS cascode gate draws about 50 fC from its line and each falling PMOS
gate puts about 65 fC into its own: about 100 fC and 130 fC a reference cycle, 6 to 8 uA on
average, which a 10 k line turns into a shift of tens of millivolts that settles over several
cycles. The legs' mirrors run near the knee of their curves (0.23 V on the NMOS side, 0.37 V
on the PMOS side), so SINK and SOURCE moving with the lines moved the currents by percents. A
copy whose cascode density differs from the reference's also drifts from it with temperature:
SOURCE sat 50 mV under P0S at tt, 125 C.

**Fix.** Each line is a copy of its reference built at the steering cascodes' density (25 uA
in half their width) and buffered by a 50 uA source follower whose one-unit replica sets its
gate: a PMOS follower for VBNS, since an NMOS one would need its gate above VDD at ss, -40 C,
and an NMOS follower for VBPS. Each line carries 8 pF. The references' own cascodes have the
same density, so SINK and SOURCE sit at N0 and P0S at the table's codes. The PMOS reference's
cascode is diode-connected, which a cascode at that density can only be below a diode node:
5 uA through 97 k shifts its drain 0.49 V under PG. In DC the up and down currents at 0.70 V
and code 6 are within 1.5 % of each other at every corner and temperature end (development
decks, not kept), and the pump bench of the netlist in `ip/cp.spice` gives the figures in
notes/cp-second-attempt.md.
