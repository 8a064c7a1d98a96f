# cp: up current 10 to 50 % high at ff, 125 C, low codes

What: at ff, 125 C (a development DC sweep, not kept) the up current at code 0 was 27 to
49 % over nominal; code 3 was fine.

Cause: two leakage paths of low-Vt devices. An idle PMOS leg had only its cascode turned
off, its mirror device stayed at PG, and each idle low-Vt leg leaked. The low-Vt PMOS half
of the sink's VCP switch sat with its source at VDD (the node X parked at the rail) and its
gate at VDD, and leaked several uA into VCP.

Fix: an idle PMOS leg has its mirror gate parked at VDD as well (two devices off in
series), and the switched nodes no longer rest at a rail (see the charge-sharing note). In
the DC sweep one side is held on for good, so the other side's idle current overflows the
25 uA dump follower and VD runs to a rail. At ff, 125 C the down current then fell 2.7 %
at code 2 (mismatch 4.6 %), which points to the dump switches' low-Vt PMOS halves leaking
from VD. They are now 1 um long: the worst mismatch at ff is 3.7 %, and the up current is within 3.1 % of
nominal at every code.

Update: the DC sweep with one side held on is no longer run (the pump is measured pulsed, as
the loop uses it), and the dump switches are now the same 0.35 um gates as the VCP switches
(notes/cp-rest-and-follower.md).
