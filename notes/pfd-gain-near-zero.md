# pfd: characteristic steeper near zero phase error

**What.** With dfrtp_1 flip-flops, the reset NAND fed from their Q outputs and
two inverters of delay after it, the net pulse width (UP minus DN, from the
integrals of both outputs) against the phase error had a slope of 1.23 to 1.30
within +-100 ps and 1.0 beyond 1 ns, at tt and ss (deck not kept, tt and ss):
the later output's pulse was 283 ps at zero error and 211 ps at 1 ns. A loop
model with one PFD gain would then be 20 to 30 % off near lock.

**Cause.** Probing the reset path (deck not kept, tt) showed two parts. The
NAND's delay from the later input fell from 117 ps to 45 ps as the other input
had risen earlier: two inputs rising together through the series stack switch
late, and the flip-flop's weak Q edge made that window wide. And the
flip-flops' reset-to-Q changed by 14 ps with the time since their clock edge:
a reset that arrives while the flip-flop is still settling clears it sooner.

**Tried.** dfrtp_2 with the NAND straight onto RESET_B: the NAND part fell to
18 ps but the slope near zero was still 1.16 to 1.29 at tt, ss and ff
(deck not kept, all three), minimum pulse 231 ps at tt.

**Fix.** The NAND takes the driver outputs UP and DN, whose edges are sharp,
and the reset reaches the flip-flops later, after they have settled (dfrtp_1
again). The ratio of net width to phase error is now 1.01 to 1.04 within
+-50 ps and 1.00 to 1.01 beyond 300 ps at tt and ss (deck not kept, tt and
ss). The cost is a longer minimum pulse, 306 ps at tt and 419 ps at ss,
against 231 and 318 ps for the tried version; the spur and pump-noise budgets
have room for it, a bent characteristic would have cost the model's agreement.
