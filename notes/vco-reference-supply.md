# vco: the reference currents rose with the supply

**What failed.** With temperature balanced, the ring's frequency at fixed band and VCTRL
still rose 3 to 6 % from 1.71 to 1.89 V, most at ff and 125 C (band 8: 980 to 1024 MHz),
which alone is more than the 4 % drift budget (development decks, not kept).

**Cause.** An operating-point run at both supplies showed the ring's own operating point
unchanged (common-mode drop and swing within 2 mV) while the currents that set it rose:
VMID by 1.5 % (2.9 % at ff, 125 C), IB by 3 %, and the VCO's own copy of IB by 9 % at ff,
125 C. The servo amplifiers' offset also changed by 4 to 5 mV against the replica's 0.3 V,
which alone moves the conductance 1.5 %.

**Fix.** The mirrors are 8 um long and the servo amplifiers' devices 2 and 4 um, which
took the supply share inside the VCO from 3 % to about 2 % at tt. A 300 k xhigh_po
resistor from VDD into the smaller replica current's mirror raises that current with the
supply, which lowers the replica conductance by as much as the rest raises it: at tt
band 8 then moves 0.1 % cold and 1.9 % hot over the supply range. The part that remains
is the VCO's copy of IB at ff, 125 C, which needs a cascode or a better IB.
