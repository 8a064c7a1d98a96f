# bench: the sizing estimate in the cell's own form

**What failed.** The stretch row sizing_estimate had no value at any corner's own point. The
closed form of `model/sizing.py` was the multiphase PLL paper's equation 8, which takes the
smallest load as the clamp's |Vth| over half the tail current. The clamp of the second cut
never conducts (|Vth| 0.74 to 0.97 V against VDD - V_CM of 0.23 to 0.28 V), so the form had
no range to give, and the ring bench printed "sizing estimate not made" (notes/bench-sizing-idle-clamp.md).

**Cause.** Equations 5 to 8 of the paper (section II) describe a cell whose common mode sits
at two thirds of VDD and whose clamp carries the current at the slow end. In this cell the
bank and the triode pair hold the common mode within 0.28 V of VDD, and the load at either
end of the control is the triode device's on-resistance in parallel with the bank unit and
the pair's own drain, with the clamp idle.

**Fix.** The estimate keeps the paper's equations 1 to 3 and reads the loads from the ring's
balanced operating point at band 0 on the schematic VCO, at VCTRL of 0 V, 0.40 V, 0.70 V,
1.00 V and VDD (`sizing_deck` in `benches/ring.py`):

| quantity | read as |
|---|---|
| R_L at each level | 1 / (gds of the triode device + gds of the bank unit and the pair's drain), with 1 / (gm + gds) of the clamp in parallel where VDD - V_CM exceeds its \|Vth\| |
| C_L | Cgg of the next cell's pair at 0.70 V (the paper's equation 2) |
| tuning range | equation 3 with R_L at VDD and at 0 V, against band 0's span from 0 V to VDD |
| gain | equation 3 with R_L at 1.00 V and at 0.40 V, over the 0.60 V window, against band 0's gain over the window |

`estimate_err_pct` is the range's error. The gain's error is printed on the line above it.
Unit tests in `tests/test_model.py` check each equation on known answers (the paper's own
example for equation 3, and tt's operating points), and `tests/test_benches.py` checks that
every probed device is in the schematic cell on the node the estimate reads.

**Figures.** The ring bench by hand at each corner's own point (`benches/run.py ring` on
the header and cells of the clean-clone sign-off run of aec435f, whose extracted VCO is the
same as this branch's):

| corner, point | band 0 span, 0 V to VDD | estimate | estimate_err_pct | band 0 gain | estimated gain | gain error |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 383.4 MHz | 920 MHz | 140.06 % | 366 MHz/V | 879 MHz/V | 140.03 % |
| ss, 125 C, 1.71 V | 257.5 MHz | 714 MHz | 177.24 % | 258 MHz/V | 713 MHz/V | 176.58 % |
| ff, -40 C, 1.89 V | 546.0 MHz | 1173 MHz | 114.77 % | 496 MHz/V | 1068 MHz/V | 115.20 % |

Each run ended without error, and its other figures are the clean-clone run's. The other
points of the ring bench (the temperature and supply extremes) make no estimate and were not
run again.

The estimate is 2.1 to 2.8 times the bench at every point, and its range and gain are
off by the same factor because the triode device's conductance is nearly straight in VCTRL.
The frequencies that equation 1 gives at the two ends are high as well (925 and
1845 MHz against 561 and 944 MHz at tt). Most of the factor is capacitance that equation 2
leaves out. A probe of the operating point at tt (not kept) put 54 fF of drain capacitance
on the node beside the next pair's 79 fF (the pair's own drain 23 fF, the triode device 14 fF,
the bank unit 13 fF, the idle bank bits and the clamp 3.5 fF), which alone brings the range
to about 550 MHz. The drawn ring runs at 0.775 of the bare schematic (`extracted_ratio` at
tt), which takes it to about 426 MHz, 11 % over the bench. The rest is the first-order delay
of equation 1.
