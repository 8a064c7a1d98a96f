* sicring ring oscillator

* delay cell: input pair, tail, PMOS loads
.subckt vco_cell VDD VSS INP INN OUTP OUTN VBP VTRI G0 G1 G2 G3 B0 B1 B2 B3 NTAIL NTUNE
* input pair
xpa OUTN INP t VSS sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ wide: full switching at the smallest swing
xpb OUTP INN t VSS sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ matched to xpa
* tail
xtb t NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 12 units, follows the always-on bank
xtt t NTUNE VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=1 nf=7 ad=2.386 as=2.386 pd=18.78 ps=18.78 $ tuning share, follows the triode loads
xts0 t B0 tx0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ band bit 0 switch
xtu0 tx0 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, with bank bit 0
xts1 t B1 tx1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ band bit 1 switch, twice bit 0's
xtu1 tx1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, with bank bit 1
xts2 t B2 tx2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ band bit 2 switch
xtu2 tx2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, with bank bit 2
xts3 t B3 tx3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ band bit 3 switch
xtu3 tx3 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units, with bank bit 3
* loads on OUTP
xlbp OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.7 nf=12 ad=1.044 as=1.218 pd=10.68 ps=12.46 $ always-on bank units: the lowest band
xl0p OUTP G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ bank bit 0
xl1p OUTP G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.7 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ bank bit 1
xl2p OUTP G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.7 nf=4 ad=0.348 as=0.522 pd=3.56 ps=5.34 $ bank bit 2
xl3p OUTP G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.7 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9 $ bank bit 3
xltp OUTP VTRI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ triode pair: tunes
xldp OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode clamp, regular Vt: idle unless the swing runs away
* loads on OUTN
xlbn OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.7 nf=12 ad=1.044 as=1.218 pd=10.68 ps=12.46 $ as xlbp
xl0n OUTN G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xl0p
xl1n OUTN G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.7 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ as xl1p
xl2n OUTN G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.7 nf=4 ad=0.348 as=0.522 pd=3.56 ps=5.34 $ as xl2p
xl3n OUTN G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.7 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9 $ as xl3p
xltn OUTN VTRI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ as xltp
xldn OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xldp
.ends vco_cell

* servo amplifier for the triode replica: a faster copy of the bank servo's
.subckt vco_servo_triode VDD VSS A B OUT NF PT
* level shift
xfa VDD A a1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower: drops A into the PMOS pair's input range
xfb VDD B b1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xfa
xsa a1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink from NBG, long for matching
xsb b1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsa
* gain stage
xta s PT VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 40 uA at 27 C from the constant-gm line
xp1 d1 a1 s s sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ low Vt leaves the long tail its headroom
xp2 OUT b1 s s sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matched to xp1
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ short: mirror pole above the crossover; wide: d1 near VTRI limits the offset
xn2 OUT d1 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched to xn1
* start guard
xgp gx A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica A near VDD (its device off) pulls OUT down
xgn gx A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls gx low once A leaves VDD
xgd OUT gx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: overrides OUT only at start
.ends vco_servo_triode

.subckt vco VDD VSS VCTRL VMID VBP NTAIL PBG PCG NBG B0 B1 B2 B3 OUTP OUTN
* level control
xlt1 ls1 PBG VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=8 nf=3 ad=4.331 as=4.331 pd=31.03 ps=31.03 $ long: low flicker on the tail that sets the gain
xlt2 ls2 PBG VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=8 nf=3 ad=4.331 as=4.331 pd=31.03 ps=31.03 $ matched to xlt1
xlg1 ls1 PCG VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=8 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 $ constant-gm share of the tail
xlg2 ls2 PCG VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=8 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 $ matched to xlg1
xlp1 ldum VCTRL ls1 ls1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ low-Vt: conducts to 1.00 V cold at 1.71 V
xlp2 nlc VMID ls2 ls2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ reference side at VMID, matched to xlp1
* degeneration, linear over 0.40 to 1.00 V: ten segments in series, as drawn
xrdeg1 ls1 rdeg1 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ each segment has its own heads: ten of 5.98 um make the 33.4 k at tt of one 69.862 um device
xrdeg2 rdeg1 rdeg2 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg3 rdeg2 rdeg3 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg4 rdeg3 rdeg4 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg5 rdeg4 rdeg5 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg6 rdeg5 rdeg6 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg7 rdeg6 rdeg7 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg8 rdeg7 rdeg8 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg9 rdeg8 rdeg9 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xrdeg10 rdeg9 ls2 VSS sky130_fd_pr__res_high_po_0p69 l=5.98 $ as xrdeg1
xln1 ldum ldum VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ dummy: loads xlp1 as xln2 loads xlp2
xln2 nlc nlc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ short mirror: nlc settles in about 2 ns; W/L keeps nlc within 11 mV of the long one
* triode replica servo: one triode device against eight bank units at the ring's common mode
xrt rt VTRI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ replica of one triode load
xrts rt nlc VSS VSS sky130_fd_pr__nfet_01v8 w=55.25 l=1 nf=25 ad=8.332 as=8.332 pd=65 ps=65 $ 2.21 um fingers against 2 um in xln2: holds the old ratio and its drift over temperature
xru ru VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.7 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9 $ replica of eight bank units, as bit 3
xrus ru NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a unit's share of the tail
xsvt VDD VSS rt ru VTRI NBG PCG vco_servo_triode $ constant-gm tail: the crossover moves less over corners than on PBG
xcvt VTRI VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ sets the crossover: 63 to 123 MHz over ss to ff
* tuning tail line
xtn1 ptn nlc VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=1 nf=5 ad=1.775 as=1.775 pd=13.98 ps=13.98 $ 2 % wide: offsets its lower drain voltage
xtn2 ptn ptn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors the tuning current to xtn3
xtn3 ntune ptn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xtn2
xtn4 ntune ntune VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode: sets NTUNE for each cell's xtt
* band switches: a set bit ties its bank gates to VBP, a clear bit to VDD
xsi0n bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pass gate's PMOS
xsi0p bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, PMOS half
xsn0 g0 B0 VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate: VBP sits 0.1 to 0.8 V
xsp0 g0 bb0 VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the pass gate
xsu0 g0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear bit: bank gates to VDD, units off
xsi1n bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pass gate's PMOS
xsi1p bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, PMOS half
xsn1 g1 B1 VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsn0
xsp1 g1 bb1 VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the pass gate
xsu1 g1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear bit: bank gates to VDD, units off
xsi2n bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pass gate's PMOS
xsi2p bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, PMOS half
xsn2 g2 B2 VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsn0
xsp2 g2 bb2 VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the pass gate
xsu2 g2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear bit: bank gates to VDD, units off
xsi3n bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the pass gate's PMOS
xsi3p bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, PMOS half
xsn3 g3 B3 VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsn0
xsp3 g3 bb3 VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the pass gate
xsu3 g3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear bit: bank gates to VDD, units off
* ring
x1 VDD VSS OUTN OUTP o1p o1n VBP VTRI g0 g1 g2 g3 B0 B1 B2 B3 NTAIL ntune vco_cell
x2 VDD VSS o1p o1n o2p o2n VBP VTRI g0 g1 g2 g3 B0 B1 B2 B3 NTAIL ntune vco_cell
x3 VDD VSS o2p o2n OUTP OUTN VBP VTRI g0 g1 g2 g3 B0 B1 B2 B3 NTAIL ntune vco_cell
.ends vco
