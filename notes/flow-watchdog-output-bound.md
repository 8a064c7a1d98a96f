# flow: the watchdog's flag missed the crossing bound at the outputs

**What failed.** In the first run of `flow/run.py`, setup at the slow corner was -0.76 ns on
the paths from the watchdog's `ref_lost` register to the HOLD, LOCKED and LOL outputs. That
run was not kept.

**Cause.** `ref_lost` is clocked by `clk_div` and reaches the three outputs through one gate
each. The SDC bounded every `clk_div` to `clk_ref` path with a 5 ns maximum delay, and the
outputs' 4 ns output delay on `clk_ref` left 1 ns for the register, the gate and the output
buffer.

**Fix.** `flow/sicring_ctrl.sdc` gives the paths from `clk_div` to these three ports their own
10 ns bound, because the analog blocks and the host take them as asynchronous levels. The
Gray bus and the synchronisers keep the 5 ns bound.
