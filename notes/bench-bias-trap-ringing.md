# bias bench: settle_us read 3.9 us from trapezoidal ringing

What: `signoff sim signoff/sicring.toml bias --corner ss` printed settle_us = 3.90 us at
-40 C (1.71 and 1.89 V) against 1.28, where the hand runs had 0.80 us.

Cause: IBVCO had settled to 31.39 uA by 1 us, but with the trapezoidal rule the stiff
diode-load node alternated between 31.41 and 32.04 uA from one 6 ns time point to the next
until the end of the run; the 1 % window saw that ringing, not the circuit.

Fix: the start-up deck integrates with Gear's method (it is a bias transient, not a clock
whose phase trap must keep). settle_us at ss, -40 C is now 0.67 us.
