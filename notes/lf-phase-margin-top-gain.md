# lf: phase margin under 60 degrees at the high end of the gain

What: the first sizing (crossover 1.5 MHz, zero and pole 4.5 times either side) gave 48 to
54 degrees at Kvco = 350 MHz/V and code 1 in the ideal-pump check with the PFD's half-period
lag (a development script, not kept).

Cause: the third pole (R3-C3) and the sampling lag together take 7 to 10 degrees, and the
loop runs up to 1.4 times its nominal gain once the pump code is chosen per band.

Fix: zero and second pole six times either side of the crossover, C2 = C1/57, R3-C3 at
53 MHz. The AC run with an ideal pump (development decks, not kept, pump
current scaled with the corner's sheet resistance) gives 60.2 to 67.4 degrees over Kvco
150 to 350 MHz/V at code 1.
