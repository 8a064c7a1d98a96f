# vco: xhigh_po gives no temperature coefficient in ngspice

**What failed.** A resistor mix of res_high_po and res_xhigh_po was meant to set the replica
conductance with a chosen temperature coefficient, using the kit's xhigh_po body tc1 of about
-2.5e-3/K. The ring's drift did not move: 32 % at tt with two thirds xhigh_po against 38 %
with high_po alone (development decks, not kept).

**Cause.** An operating-point sweep of single resistors (development deck, not kept) gave
63.08 k, 63.09 k and 63.05 k for one xhigh_po_0p69 at -40, 27 and 125 C, while a
high_po_0p69 gave 9.67 k, 9.95 k and 10.53 k. The kit writes the xhigh_po body as a resistor
whose value is an expression, and ngspice does not apply the model's tc1 and tc2 to it.

**Fix.** The VCO does not rely on a resistor's temperature coefficient for compensation.
xhigh_po is used only where a flat value is wanted (the supply feed into replica B). Any
later design that needs a resistor TC must measure it in the kit first.
