# cp: up current 5.5 % low at ss, -40 C, 1.71 V

What: the DC sweep of the pump over the control window (a development deck, not kept)
gave up currents 5.5 to 8 % under nominal at ss, -40 C, 1.71 V, at every code, while the
down currents were within 0.2 %.

Cause: the PMOS mirrors were standard pfet_01v8. At ss and -40 C they need about 1.3 V of
gate drive, so their gate PG sat near 0.4 V and the PMOS cascode gate (PG less 0.2 V) near
0.2 V, below what the NMOS cascode leg that draws the PMOS reference current needs.

Fix: the PMOS mirrors and cascodes are pfet_01v8_lvt (about 0.5 V less gate drive). After
it the worst up/down mismatch at ss was -1.1 to +1.6 % over the window.
