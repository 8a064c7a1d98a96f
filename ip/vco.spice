* sicring ring oscillator
.subckt vco VDD VSS VCTRL VMID IB B0 B1 B2 B3 OUTP OUTN
*
* ---- bias: all from the 50 uA at IB; long NMOS (L=0.5, >2x min) for flicker and matching (DR-7)
xmnr IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ IB diode, 50 uA, unit of every NMOS mirror here
xmt1 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6          $ cell 1 tail, 6 units = 300 uA; L=0.5 and 15 um2 of gate for flicker
xmt2 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6          $ cell 2 tail, 6 units = 300 uA; L=0.5 and 15 um2 of gate for flicker
xmt3 t3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6          $ cell 3 tail, 6 units = 300 uA; L=0.5 and 15 um2 of gate for flicker
xmnb vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58             $ 50 uA into the bank replica
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ bank replica diode, saturated; its overdrive sets each unit's conductance
xmnl vbl IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58             $ 50 uA into the level-control tail diode
xmpl vbl vbl VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2        $ level-control tail diode, 2 units at 25 uA each
*
* ---- level control: VCTRL up -> more current on the VMID side -> more current in the triode
* replica mrr -> VTRI lower -> triode loads stronger -> faster. The replica is the triode's own
* device type and length, so the triode's overdrive follows a current, not VDD or |Vth|.
xmlt1 s1 vbl VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ tail of the VCTRL side, 25 uA, L=0.5 long for flicker
xmlt2 s2 vbl VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ tail of the VMID side, 25 uA
xml1 vdum VCTRL s1 s1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2  $ low-Vt input: conducts to VCTRL=1.0 V at ss/-40C/1.71 V (DR-3); n-well on its source, no body effect
xml2 vmc VMID s2 s2 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    $ VMID side, matched to ml1, n-well on its source
xrdeg s1 s2 VSS sky130_fd_pr__res_high_po_0p69 l=40                                                      $ source degeneration, about 18 kohm: linear over the 0.40..1.00 V window
xmcd vdum vdum VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ VCTRL-side sink, matches mcm so both inputs see the same drain voltage
xmcm vmc vmc VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ VMID-side current into a diode, mirrored to the triode replica
xmcr vtri vmc VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3       $ mirror x3: the tuning current into the replica
xmcf vtri IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58          $ fixed 25 uA into the replica: the triode's floor at low VCTRL
xmrr vtri vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ triode replica diode, same type and L as the triode loads
*
* ---- band switches: B=1 ties the unit gates to VBP (unit on), B=0 to VDD (unit off)
xsi0n bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ inverter B0 -> bb0
xsi0p bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ inverter B0 -> bb0
xsw0 g0 bb0 vbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ with sn0: gate pass for VBP (0.3..1.1 V over corners) when B0=1
xsn0 g0 B0 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ NMOS half of the pass gate: VBP can sit below a PMOS |Vth|
xsu0 g0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ pulls the bit-0 gates to VDD when B0=0
xsi1n bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ inverter B1 -> bb1
xsi1p bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ inverter B1 -> bb1
xsw1 g1 bb1 vbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ with sn1: gate pass for VBP (0.3..1.1 V over corners) when B1=1
xsn1 g1 B1 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ NMOS half of the pass gate: VBP can sit below a PMOS |Vth|
xsu1 g1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ pulls the bit-1 gates to VDD when B1=0
xsi2n bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ inverter B2 -> bb2
xsi2p bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ inverter B2 -> bb2
xsw2 g2 bb2 vbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ with sn2: gate pass for VBP (0.3..1.1 V over corners) when B2=1
xsn2 g2 B2 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ NMOS half of the pass gate: VBP can sit below a PMOS |Vth|
xsu2 g2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ pulls the bit-2 gates to VDD when B2=0
xsi3n bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ inverter B3 -> bb3
xsi3p bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ inverter B3 -> bb3
xsw3 g3 bb3 vbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ with sn3: gate pass for VBP (0.3..1.1 V over corners) when B3=1
xsn3 g3 B3 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ NMOS half of the pass gate: VBP can sit below a PMOS |Vth|
xsu3 g3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ pulls the bit-3 gates to VDD when B3=0
*
* ---- three CML delay cells; cell 1 takes cell 3 crossed (odd inversion)
* cell 1: in OUTN/OUTP, out o1p/o1n
xmi1a o1n OUTN t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12     $ input pair, 60 um at 150 uA a side: gain above 2 at the smallest swing (band 15)
xmi1b o1p OUTP t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12     $ input pair, other side
xmtrp1 o1p vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ triode load: the tuning conductance, gate at VTRI
xmdp1 o1p o1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ low-Vt diode load: clamps the swing of the slow bands
xmbbp1 o1p vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0p1 o1p g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1p1 o1p g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2p1 o1p g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3p1 o1p g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwp1 o1p VSS 29f
xmtrn1 o1n vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ triode load: the tuning conductance, gate at VTRI
xmdn1 o1n o1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ low-Vt diode load: clamps the swing of the slow bands
xmbbn1 o1n vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0n1 o1n g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1n1 o1n g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2n1 o1n g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3n1 o1n g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwn1 o1n VSS 29f
* cell 2: in o1p/o1n, out o2p/o2n
xmi2a o2n o1p t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12      $ input pair, 60 um at 150 uA a side: gain above 2 at the smallest swing (band 15)
xmi2b o2p o1n t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12      $ input pair, other side
xmtrp2 o2p vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ triode load: the tuning conductance, gate at VTRI
xmdp2 o2p o2p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ low-Vt diode load: clamps the swing of the slow bands
xmbbp2 o2p vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0p2 o2p g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1p2 o2p g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2p2 o2p g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3p2 o2p g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwp2 o2p VSS 29f
xmtrn2 o2n vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ triode load: the tuning conductance, gate at VTRI
xmdn2 o2n o2n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ low-Vt diode load: clamps the swing of the slow bands
xmbbn2 o2n vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0n2 o2n g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1n2 o2n g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2n2 o2n g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3n2 o2n g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwn2 o2n VSS 29f
* cell 3: in o2p/o2n, out OUTP/OUTN
xmi3a OUTN o2p t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12     $ input pair, 60 um at 150 uA a side: gain above 2 at the smallest swing (band 15)
xmi3b OUTP o2n t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12     $ input pair, other side
xmtrp3 OUTP vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ triode load: the tuning conductance, gate at VTRI
xmdp3 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ low-Vt diode load: clamps the swing of the slow bands
xmbbp3 OUTP vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0p3 OUTP g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1p3 OUTP g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2p3 OUTP g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3p3 OUTP g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwp3 OUTP VSS 29f
xmtrn3 OUTN vtri VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ triode load: the tuning conductance, gate at VTRI
xmdn3 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ low-Vt diode load: clamps the swing of the slow bands
xmbbn3 OUTN vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ always-on bank base, 2 units: the lowest band's conductance, so band 0 keeps a bounded swing
xmb0n3 OUTN g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ band bit 0: 1 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb1n3 OUTN g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 $ band bit 1: 2 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb2n3 OUTN g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ band bit 2: 4 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
xmb3n3 OUTN g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.7 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 $ band bit 3: 8 unit(s); L=0.7 = 2x the low-Vt minimum, for flicker (DR-7)
* wire load: max(20 fF, a quarter of the node's device capacitance, 89..115 (bands 0..15) fF at tt)
cwn3 OUTN VSS 29f
.ends vco
