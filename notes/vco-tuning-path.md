# VCO tuning path: the slow VTRI

A VCTRL change reaches the ring by two ways. The level control turns it into a current on
nlc, which the output mirror copies into the tuning tail (xtn1, ptn, ntune) and into the
triode replica's sink xrts. The triode servo xsvt then moves VTRI until the replica drop
across xrt again equals that of the eight bank units in xru. Nearly all of the tuning
slope comes through VTRI, so the servo and the mirror set how fast the frequency follows
VCTRL.

## What was slow

With the VCO of commit c18237b, a 10 mV VCTRL step at 0.70 V (band 3, the ring with its
bias block, divider, buffer and lanes as loads) moved the frequency as two poles of 9 to
19 ns each, and only 8 to 17 % of the step had arrived 10 ns after it. At tt, 125 C the
nodes showed why (same run).

| Node  | Share of its final change at 5 ns | 10 ns | 20 ns |
|-------|-----------------------------------|-------|-------|
| nlc   | 0.21                              | 0.39  | 0.64  |
| ntune | -0.04                             | 0.15  | 0.49  |
| VTRI  | 0.02                              | 0.07  | 0.26  |

nlc carried about 730 um2 of 4 um long gate (xln2, xrts 134.4/4, xtn1) on a diode of
about 200 uS, which is a pole near 20 ns. ntune follows nlc through ptn. VTRI lagged nlc by
a second pole, the servo's own. An AC run of the servo loop (the replica's gate fed from
VTRI through an inductor and driven through a capacitor, operating point of band 3 at
0.70 V) gave its crossover at 18 MHz (tt), 9.5 MHz (ss) and 29.5 MHz (ff), set by the
22 x 22 um MIM on VTRI, the 20 uA stage and the 4 um mirror n1/n2. Shortening only the
nlc mirror made nlc settle within 5 ns, but VTRI still reached only 22 % at 10 ns.

## The change

The level control's output mirror goes from L = 4 um to L = 1 um. At 1 um the mirror ratio
and nlc both depend on finger width, so the widths were chosen by operating-point sweeps
over tt, ss, ff and tt at 125 C. The 2 um fingers of xln2 put nlc within 11 mV of the long
diode from 13 to 30 uA, and the 2.21 um fingers of xrts hold the old ratio (5.80 to 6.01)
within 0.6 % at every corner and VCTRL, including its fall with temperature. xtn1 is 2 % wider than xln2 to make up for its lower drain
voltage. The gate area on nlc falls to 75 um2.

xsvt now uses its own copy of the servo, vco_servo_triode, and xsvb keeps vco_servo. The
copy has short pair and mirror devices, which move the poles of the pair and the mirror
above the crossover, and a wide mirror, which keeps d1 near VTRI and so limits the
systematic offset.
Its tail takes 40 uA from the constant-gm line pcg instead of pbg, which narrows the
spread of the crossover between ss and ff. The MIM on VTRI shrinks to 7 x 7 um.

| Device | Before (c18237b)                                | After                                              |
|--------|-------------------------------------------------|----------------------------------------------------|
| xln1, xln2 | nfet_01v8 w=24 l=4 nf=4                     | nfet_01v8 w=10 l=1 nf=5                            |
| xrts   | nfet_01v8 w=134.4 l=4 nf=8                      | nfet_01v8 w=55.25 l=1 nf=25                        |
| xtn1   | nfet_01v8 w=24 l=4 nf=4                         | nfet_01v8 w=10.2 l=1 nf=5                          |
| xsvt   | vco_servo, tail gate on pbg                     | vco_servo_triode, tail gate on pcg                 |
| xta (xsvt) | pfet_01v8 w=32 l=8 nf=4                     | pfet_01v8 w=64 l=8 nf=8                            |
| xp1, xp2 (xsvt) | pfet_01v8_lvt w=40 l=2 nf=8            | pfet_01v8_lvt w=12 l=1 nf=4                        |
| xn1, xn2 (xsvt) | nfet_01v8 w=16 l=4 nf=4                | nfet_01v8 w=18 l=1 nf=2                            |
| xcvt   | MIM 22 x 22 um                                  | MIM 7 x 7 um                                       |

The servo's crossover and phase margin in the same AC run are now 92 MHz and 45 degrees
(tt), 63 MHz and 51 degrees (ss), and 123 MHz and 41 degrees (ff).

## Step response

Each row is a 10 mV VCTRL step at 0.70 V, band 3, fitted as a direct share plus two poles
with the fit of the tuning bench (benches/tuning.py on the model branch). The step decks
are not kept. Before is commit c18237b and after is commit fb05300. The last column is the
highest five-cycle mean after the step, as a share of the step.

| Corner | Commit | Direct | Time constants (ns) | Sum (ns) | Fit error | 5 ns | 10 ns | 20 ns | Peak |
|--------|--------|--------|---------------------|----------|-----------|------|-------|-------|------|
| tt, 27 C, 1.80 V | c18237b | 0.00 | 13.1, 13.1 | 26.2 | 2.3 % | 0.02 | 0.08 | 0.39 | 1.003 |
| tt, 27 C, 1.80 V | fb05300 | 0.00 | 1.9, 1.9   | 3.8  | 2.1 % | 0.65 | 1.02 | 1.00 | 1.009 |
| ss, 125 C, 1.71 V | c18237b | 0.03 | 18.9, 18.9 | 37.8 | 1.4 % | 0.09 | 0.14 | 0.27 | 1.003 |
| ss, 125 C, 1.71 V | fb05300 | 0.00 | 2.7, 2.7   | 5.4  | 1.8 % | 0.46 | 0.92 | 0.99 | 1.003 |
| ff, -40 C, 1.89 V | c18237b | 0.00 | 9.4, 9.4   | 18.8 | 2.4 % | 0.03 | 0.17 | 0.64 | 1.001 |
| ff, -40 C, 1.89 V | fb05300 | 0.01 | 2.2, 0.6   | 2.8  | 2.9 % | 0.92 | 1.01 | 1.01 | 1.041 |
| tt, 125 C, 1.80 V | c18237b | 0.02 | 16.8, 16.8 | 33.7 | 1.4 % | 0.10 | 0.13 | 0.30 | 1.004 |
| tt, 125 C, 1.80 V | fb05300 | 0.00 | 2.4, 2.4   | 4.9  | 1.7 % | 0.54 | 0.96 | 0.99 | 1.000 |

Note that the response now has a short delay and a steep rise, which two real poles fit
less well. At ff the fit error is close to the bench's 3 % limit.

## Static behaviour

The same loads, bands 0, 8 and 15 at 0.40, 0.70 and 1.00 V, 90 ns from the operating point
with the frequency averaged over the last 30 ns (decks not kept), compare as follows.

| Corner | Frequency change | Supply current (VDDV) | Peak differential swing |
|--------|------------------|-----------------------|-------------------------|
| tt, 27 C, 1.80 V  | -0.15 to +0.26 % | +16 to +22 uA (+0.6 to +1.5 %) | -1 to 0 mV |
| ss, 125 C, 1.71 V | -0.57 to +0.03 % | +27 to +32 uA (+1.0 to +2.2 %) | +1 to +2 mV |
| ff, -40 C, 1.89 V | +0.11 to +0.50 % | +10 to +16 uA (+0.4 to +1.0 %) | -1 mV |

Two of the 27 points miss the 0.5 % goal. Band 0 at 1.00 V, ss, runs 0.57 % slow
(720.3 against 724.4 MHz) and band 0 at 0.40 V, ff, runs 0.50 % fast (658.1 against
654.9 MHz). Both come from the servo's systematic offset at the ends of the VTRI range,
which is larger with the short devices (VTRI 401 against 393 mV at ss, 1.00 V). The
ring bench of the sign-off was not run on this change.

## Operating point hazard

At ff the operating point of the VCO with its bias block is not unique. Depending on the
band, either design can start with VBP at 840 mV and IBVCO at 720 mV, from where VBP drifts
about 1.5 mV in 300 ns and the frequency keeps creeping for hundreds of nanoseconds, so a
step fit sees a slow tail. The tt and ff runs above set the starting VBP (671 and 823.5 mV) and, at ff, the
IBVCO node (728.8 mV) with `.ic`, which gives the state that holds still. Without it, the
step at ff lands on the drifting state with both commits. This affects xsvb and the bias
block, which this change does not touch.
