# bias: VMID rose 39 mV from -40 to 125 C

What: with R2 = 9.5 R1 (the textbook weight for -1.7 mV/K), VMID went from 0.684 V at -40 C
to 0.722 V at 125 C at tt, and the spread over corners reached 0.677 to 0.733 V (development
decks, not kept; the committed bench benches/bias.sp now measures VMID at every corner).

Cause: at 2 to 4 uA in these PNPs the base-emitter voltage falls only about 1.26 mV/K, so
the PTAT share was too large.

Fix: R1 = 29 k, R2 = 204 k (R2 = 7.0 R1), R3 trimmed to 126 k. The spread is now 0.683 to
0.716 V.
