# vco: upper bands tune backwards and the divider misses at cold points

What: in the CI run on a clean clone of 6752d08 (ring bench), at tt, -40 C, 1.71 V band 10
runs at 1111 MHz at VCTRL 1.00 V against 1174 MHz at 0.70 V (band_overlap -604 %); at ss,
-40 C, 1.89 V several bands fall between 0.70 and 1.00 V (band_overlap -1445 %, the least
band gain 2.4 MHz/V) and the divider misses the ring at bands 14 and 15 with VCTRL at VDD
(divider_follows, 2 points). Each frequency was steady over 15 to 20 cycles of its run.

Cause (from the waveforms): at these points the ring's differential swing is only 0.10 to
0.15 V; the stage gain is near its limit, so the frequency no longer follows the load
conductance monotonically, and the divider's input stage no longer switches fully.

Fix: the second cut (notes/vco-second-cut.md) grows the tail with the band in the same
binary groups as the bank, so the swing holds at 0.24 to 0.29 V in every band. Its ring bench
at all 12 points shows no band tuning backwards (band_overlap 74.6 % at its least) and no
divider miss.

Later finding: the ring bench of that run let an operating point that source stepping could
not reach fall back to ngspice's pseudo-transient, which starts a band a few percent slow
(notes/bench-op-fallback.md). Whether the backward bands of that run came partly from such
fallbacks was not measured; the first cut was not run again.
