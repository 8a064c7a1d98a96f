# logic: a close during start-up never locked

**What failed.** With the band override acting in any state, an override written 4 cycles
after reset release closed the loop about 135 cycles later. The loop settled on the
band with no slip, yet LOCKED never rose: the lock detector's running difference sat at -2
(`band_override`, during this change).

**Cause.** The divided-clock counter's reset is released by two divided edges. In START
the divider is held in reset until the 48th cycle; the close left START before that, and
the alignment ran the divider only for its last cycle. The first two divided edges after
the close went to releasing the counter's reset and were never counted.

**Fix.** The divider runs from the 48th cycle of the alignment as it does in START, so the
counter is running before the divider's reset pulse and the close. `band_override` now
locks 392 cycles after the write (`signoff sim` of the logic bench on 5010aa8 (unlanded work, not in the history)).
