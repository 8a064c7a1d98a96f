# buf: duty spread under mismatch too wide, from m= copies

**What.** With every pair built as m= copies of one finger the duty cycle at
the lane loads over ten mismatch samples at tt (ideal 0.3 V sine drive at
1 GHz, deck not kept, tt_mm, seeds 1 to 10) spanned 48.6 to 52.9 % (input pair
w=4 l=0.15 m=3, output pair w=5 l=0.15 m=6), and still 49.1 to 52.2 % after
quadrupling the pairs' area with more copies (w=4 l=0.4 m=4, w=5 l=0.2 m=8):
too wide for 30 samples at each corner inside 47 to 53 %.

**Cause.** The kit's transistor models draw the threshold mismatch once per
instance and scale it by 1/sqrt(l*w*mult), with mult a parameter that m= does
not set: m copies share one draw with the spread of a single finger. The DC
offset bench (deck not kept, tt_mm) gave stage-1 output offsets of about 10 mV
rms with m= and about 5.5 mV rms with the same devices written as one
instance with the total width and nf fingers, the factor sqrt(4) expected.

**Fix.** Every matched device (pairs and tail mirrors) is one instance with
its total width and nf fingers, drain and source areas computed for the shared
diffusions. Ten samples at tt now span 49.6 to 51.0 % (0.3 V drive, the
slowest edge) (deck not kept, tt_mm). The same holds for every block that relies
on matching: write w total with nf, not m=.
