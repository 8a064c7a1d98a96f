* sicring VCO bias

* servo amplifier: drives OUT until V(A) = V(B)
.subckt vcobias_servo VDD VSS A B OUT NF PT
* level shift
xfa VDD A a1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower: shifts A down a Vgs so the PMOS pair works with A near VDD
xfb VDD B b1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower: shifts B down as A, the same device
xsa a1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink, a mirror of NBG at twice its diode's W/L
xsb b1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink, as xsa
* gain stage
xta s PT VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ tail from PBG, a copy of xxp: 20 uA at 27 C
xp1 d1 a1 s s sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ input pair, 80 um2 a side: its flicker reaches VBP at the bank gain, so area
xp2 OUT b1 s s sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ input pair, output side
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror load diode, 4 um long: gain, and a small offset over supply
xn2 OUT d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ mirror load, output side
* start guard: with VBP near VDD replica A is off and its sink pulls A low, a second stable state
xgp gx A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gx pull-up, weak and 4 um long: wins only once A has fallen
xgn gx A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds gx low while A sits at its operating point: the guard is off in normal running
xgd OUT gx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ guard: pulls OUT (VBP) down while A is low, that is while VBP is so high that replica A carries nothing
.ends vcobias_servo

.subckt vcobias VDD VSS IB VMID VBP NTAIL PBG PCG NBG
* constant-gm reference from IB
xib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 50 uA
xicg PCG IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA
xpcg PCG PCG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ PCG diode: the constant-gm PMOS line for the tails' and the level control's IB share
* VMID over a resistor
xxp sx PBG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA at 27 C
xrx sx VSS VSS sky130_fd_pr__res_high_po_0p69 l=74.108 $ 35 k
xvt vt IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA (2/5 of IB): PBG slews down from VDD onto its copies' gates within the first count window; 10 uA left it 86 mV short there at ss, -40 C, 1.71 V
xva va sx vt VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ amplifier pair, low-Vt: works with its tail under VMID at 0.70 V
xvb PBG VMID vt VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ amplifier pair, output side (PBG)
xvpa va va VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, twice the width for twice the tail: the same overdrive
xvpb PBG va VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output side
xcbg PBG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole
xbgs NBG PBG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ a copy of xxp: 20 uA of VMID/R
xnbg NBG NBG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NBG diode: the NMOS copy of VMID/R for the servos' follower sinks
* tail unit line: 55 % VMID/R, 45 % constant-gm
xmxb NTAIL PBG VDD VDD sky130_fd_pr__pfet_01v8 w=17.6 l=8 nf=3 ad=3.403 as=3.403 pd=24.63 ps=24.63 $ 55 %: the drawn ring's wiring does not slow hot, so it needs less of IB's rise than the schematic did
xmxg NTAIL PCG VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=8 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96 $ the constant-gm share rises with temperature as the ring slows
xnmx NTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2.222 l=1 nf=1 ad=0.6444 as=0.6444 pd=5.024 ps=5.024 $ diode: 18 uA a tail unit
* bank replica servo: two replicas of two units at VBP
xra ra VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.7 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ replica A: two bank units at VBP, sized as the ring's bank devices
xrb rb VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.7 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ replica B: two bank units at VBP
xmab nra PBG VDD VDD sky130_fd_pr__pfet_01v8 w=17.6 l=8 nf=3 ad=3.403 as=3.403 pd=24.63 ps=24.63 $ the tail line's mix
xmag nra PCG VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=8 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96 $ the tail line's 45 % constant-gm share
xnra nra nra VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of replica A's mix
xmrb nrx PBG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA of VMID/R for replica B's sink
xnrx nrx nrx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of replica B's sink
xrsupply VDD nrx VSS sky130_fd_pr__res_xhigh_po_0p69 l=95.16 $ 300 k: replica B's share rises with the supply, which cancels the ring's own rise with it
xrsa ra nra VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=4 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 19.5 uA at 27 C
xrrb rb rb2 VSS sky130_fd_pr__res_high_po_0p69 l=97.788 $ 0.30 V at 6.5 uA: A and B sit this far apart
xrsb rb2 nrx VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 6.5 uA
xsvb VDD VSS ra rb2 VBP NBG PBG vcobias_servo $ servo: drives VBP until replicas A and B sit at one voltage
xcvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds VBP against the ring's kickback
.ends vcobias
