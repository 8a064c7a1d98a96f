# vco: upper bands tune backwards and the divider misses at cold points (open)

What: in the CI run on a clean clone of 6752d08 (ring bench), at tt, -40 C, 1.71 V band 10
runs at 1111 MHz at VCTRL 1.00 V against 1174 MHz at 0.70 V (band_overlap -604 %); at ss,
-40 C, 1.89 V several bands fall between 0.70 and 1.00 V (band_overlap -1445 %, the least
band gain 2.4 MHz/V) and the divider misses the ring at bands 14 and 15 with VCTRL at VDD
(divider_follows, 2 points). Each frequency was steady over 15 to 20 cycles of its run.

Cause (from the waveforms): at these points the ring's differential swing is only 0.10 to
0.15 V; the stage gain is near its limit, so the frequency no longer follows the load
conductance monotonically, and the divider's input stage no longer switches fully.

Fix: not made in this session. The VCO needs more swing in the fast bands at cold (more
tail current there or a smaller share of load conductance per bank unit), with the band
order and the divider re-checked at every point. The rows stand in signoff/pending.
