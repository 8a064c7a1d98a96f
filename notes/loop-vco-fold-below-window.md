# loop: the first all-transistor loop ran away to 1.7 GHz

What: the first loop with every block as transistors (`python3 benches/swap.py pfd cp lf buf
div16 bias vco`, tt, band 6, pump code 2, the VCO of 15:29) did not lock in 3 us. From the
eighth-period start VCTRL fell to 0.1 V while the ring sped up from 1.00 to 1.75 GHz, its
swing falling from 0.53 to 0.23 V; the divider counted 16 ring cycles a period throughout,
so the ring itself ran away (ring nodes saved in the run's dbg2.raw).

Cause: that VCO's frequency rose again as VCTRL went below about 0.5 V, and after VCTRL
touched 0.1 V it stayed in a faster, smaller-swing state at the same VCTRL (1.07 GHz at
0.33 V before, 1.63 GHz after). The ring bench did not see it: its points sit at 0.40, 0.70
and 1.00 V and last 20 to 30 ns after an operating point.

Fix: the reworked VCO (triode replica with headroom, fixed tail; see the vco notes). A
1.3 us ramp of VCTRL from 0.70 V to 0 V and back at band 6, tt (the VCO with the divider,
buffer and bias as loads) now gives 1026 MHz falling steadily to 936 MHz and back to
1012 MHz, with no step and no hysteresis beyond the ramp's own lag.
