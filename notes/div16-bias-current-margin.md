# div16: stops at ff, 125 C when IB is 30 % low

**What.** With IB at 35 uA instead of 50 uA, the divider does not divide at
ff, 125 C, 1.71 V at any input frequency tried (0.2, 0.4, 2.2, 4.0 GHz); at
ss, -40 and 125 C, 1.71 V and at ff, -40 C it still divides 0.2 to 4.0 GHz,
and with IB at 65 uA it divides at all four of those points (deck not kept).

**Cause.** The latch swing is the tail current times a res_high_po load. At
35 uA the swing at ff, 125 C is about 0.34 V, below the 0.45 V or so at which
the off clock device stops taking a large share of the tail (see the note on
the hot fast corner).

**State: open.** A constant-gm bias delivers more current, not less, when
mobility and resistance fall (hot, fast corner), so the case may not arise;
the bias bench should print IBDIV at ff, 125 C. If it can fall below about
45 uA there, the fix is a larger load resistor for the latches or a
replica-set swing.
