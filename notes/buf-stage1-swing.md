# buf: stage 1 did not switch fully

**What.** First version: input pair W = 6 um, L = 0.3 um, 0.8 mA tail, 600 ohm
loads. At tt with a 0.45 V single-ended sine at 1 GHz the stage-1 output swing
was 0.37 V of the 0.48 V that the tail and load allow (deck not kept, tt), and
the output swing 0.42 V.

**Cause.** The operating point (deck not kept, tt) put the tail node at 0.41 V
with 1.55 V on the gates: Vgs = 1.14 V. The pair's source rides about 0.8 V
above the substrate, so body effect lifts its threshold, and at W/L = 20 its
overdrive was near 0.6 V; a 0.45 V input could not steer the tail fully, and
the tail mirror had little headroom.

**Fix.** Input pair W/L = 40 (16/0.4 um), stage 1 at 0.5 mA with 1 kohm loads,
stage 2 W/L = 200 (40/0.2 um) at 2.0 mA with 300 ohm. Stage-1 swing is now
0.42 to 0.50 V and the output 0.57 to 0.59 V at tt for 0.3 to 0.6 V inputs.
