# vco: band drift over temperature is larger than the search reach

**What failed.** The search-reach row with drift: at fixed band and VCTRL = VMID the frequency of
the bands used for 0.8 to 1.0 GHz moves 16 to 44 % over -40..125 C and 1.71..1.89 V (sweep decks at
the three corners, not kept; constant-gm bench current), against a reach from VMID of about 5 to 15 %; without drift the least margin is
-2.4 to +6.9 %. The VCO gain at 125 C is 120..210 MHz/V against 220..510 at -40 C. With a
level-control mirror of 2 instead of 3 (decks not kept) the hot gain was 90..150 MHz/V
and adjacent bands missed each other by up to 3 % at tt and ff, 125 C.

**Cause.** (1) The slow and middle bands run with a large swing clamped by the diode loads;
there the delay is charge over current, and the tail current (constant-gm, about 1.7 times
larger at 125 C than at -40 C) sets the frequency, instead of the replica-biased load
conductances, which are temperature-compensated (band 15 moves about 5 % over temperature
and 5 % over supply, band 3 about 30 % in all). (2) The
level control's transconductance is set by its degeneration resistor, so its current swing is
fixed while its bias current follows IB: the relative tuning falls as IB rises with temperature.

**Fix (partial).** The level-control mirror went from 2 to 3, which closed the band gaps at
125 C (least overlap -0.0 %, ff, 125 C, 1.89 V) at the cost of a cold gain above 350 MHz/V.
Replica biasing of the bank and triode loads took out the supply and
threshold part (drift was over 50 % before). Left open: a tail current that does not rise with
temperature in the slow bands (for example a share of it set by a resistor-defined current), or
a level-control tail current that is resistor-defined so its relative tuning is constant.
