# vco layout: servo capacitor too close to the channel's tracks

**What failed.** With the block matched, drc failed on the servo's MIM capacitor alone: 13
places of capm.2b_a in the kit's KLayout deck (1.2 um from the bottom plate to other metal3)
and 116 of capm.11 in Magic's full rules (1.34 um from the MIM layer to unrelated metal3).

**Cause.** `layout/vco.tcl` put the capacitor 0.6 um past the ends of the upper channel's
tracks. Metal3's own spacing is 0.3 um, but the capacitor's bottom plate is metal3 too and
keeps the larger distance to every track that is not its own.

**Fix.** The plate now starts 1.6 um past the tracks' ends; only the VDD track runs on to it,
and VTRI reaches the top plate on metal4. drc passed in both decks.
