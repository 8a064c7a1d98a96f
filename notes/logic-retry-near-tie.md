# logic: two bands of a near tie retried forever

**What failed.** In `band_cannot_reach` no band reaches the target; bands 3 and 4 count
61.4 and 67.6, a tie once counted in whole edges. Once the search windows moved to 8.5
cycles, the first search closed on band 4 and the rerun on band 3, and the closes went on
4, 3, 4, 3, 4 every 2,048 cycles with no band step and no `cal_fail`.

**Cause.** The retry record counted a second failure to lock only when it came on the same
band as the first. A rerun that picks the other band of a tie started the record again.

**Fix.** Failures to lock count in a row, whatever the band: the second steps the band one
code toward the count from the band that failed, the third raises `cal_fail`. The case now
closes on 4, 3, 4 and raises `cal_fail`; it checks the step from the band that failed
second, toward its count. `stalled_at_window_edge` and `target_beyond_every_band` close as
before (3, 3, 4 and 15, 15, 15). All three pass in `signoff sim` of the logic bench on
5010aa8 (unlanded work, not in the history).
