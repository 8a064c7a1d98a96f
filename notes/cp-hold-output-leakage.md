# cp: 50 nA into VCP from the idle HOLD buffer at ff, 125 C

**What failed.** With HOLD low and VCP held at 0.70 V, 51 nA flowed into VCP at ff, 125 C and
10 nA at tt, 125 C (DC operating point, development deck, not kept). In lock that is about
0.9 fC a reference cycle at ff, 125 C.

**Cause.** While HOLD is low the buffer's output BO is driven by nothing; its pull-up's enable
switch leaks it up to 1.79 V, and the HOLD switch's standard PMOS half, off but with 1.1 V
across it, leaks from BO into VCP.

**Fix.** While HOLD is low, BO is parked on VD (a minimum transmission gate), so the HOLD
switch has only the follower's offset across it. The same deck then reads 0.18 nA, most of it
the steering switches' junctions at VCP.

**Update.** The second attempt has no dump node VD, so BO is parked on VMID instead: inside
the window, where both halves of the HOLD switch stay off whatever VCP is. With HOLD low, code 6
and VCP held at 0.70 V, 44 pA flows at ff, 125 C (development deck, not kept).
