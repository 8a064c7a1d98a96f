* sicring bias
.subckt bias VDD VSS PDB IBVCO IBDIV IBBUF IBCP VMID

*** power-down control
xpi1p PDBB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PDBB = not PDB, static, small
xpi1n PDBB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PDBB

*** 1. constant-gm core: I = 2 (1 - 1/sqrt(4))^2 / (mun Cox (W/L) RS^2) = 20 uA at tt
* 20 uA a branch, not less: the core must drive the IBVCO filter's capacitance during the
* fast start and settle to 1 mV within about 0.4 us.
xmn1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, W/L = 5 at 20 uA: about 0.15 V overdrive, long for low flicker
xmn2 PB NA NS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ four times MN1: the beta ratio of the multiplier
xrs NS VSS VSS sky130_fd_pr__res_high_po_0p69 l=7 $ RS about 4.0 k: sets gm(MN1) = 1/RS, so the current is 20 uA at tt
xmp1 NA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two PMOS units of 4/1 = 10 uA each: a small unit keeps PB's capacitance low
xmp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS diode of the core, two units
* start-up: SU rises through a weak PMOS while the core is off and pulls PB down
xsu1 SU PDBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 20 um long: well under 1 uA, on only while PDB is high
xsu2 SU NA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core running (NA up): SU low, start-up off; outruns the pull-up at every corner
xsu3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the kick: tens of uA, pulls PB and the IBVCO filter's cap down in about 100 ns
xsu4 SU PDBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: SU low
xof1 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: PMOS gates to VDD
xof2 NA PDBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: NMOS gate to VSS

*** outputs of the core: 5 units of 10 uA = 50 uA each
xodiv IBDIV PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ IBDIV, 5 units
xovco IBVCO PBF VDD VDD sky130_fd_pr__pfet_01v8 w=115 l=4 nf=5 ad=20.01 as=20.01 pd=139.74 ps=139.74 $ IBVCO, 4 um long and 460 um2 for low flicker; W trimmed to 50 uA at tt (the long device needs more W/L); its gate is most of the filter's C
* IBVCO filter: 1 M x (1.8 pF + the output device's gate), corner 47 to 51 kHz at tt, 41 to 60 kHz
* over corners and -40 to 125 C (AC run). A large R and a small C: the core slews the small C
* in the fast start.
xrf PB PBF VSS sky130_fd_pr__res_high_po_0p35 l=1004 $ RF = 1.0 M, smaller than the 20 pF of MIM that a 150 k filter would need
xcf PBF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ CF = 1.8 pF to VDD: the gate follows the supply like the core's diode
* fast start: FS is high while the timer T is low: all the time PDB is low (then the closed switch
* parks PBF at VDD with PB, so no device of its own leaks into the 1 M node), and from PDB rising
* until T crosses the inverter's threshold (0.6 us at tt, 0.44 to 0.81 us over corners).
xrt PDB T VSS sky130_fd_pr__res_high_po_0p35 l=300 $ RT = 300 k
xct T VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=2 $ CT = 2.8 pF: RT CT = 0.84 us, opens 0.44 to 0.81 us after PDB over corners and temperature
xtr T PDBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PDB low: timer reset at once
xt1p TB T VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timer threshold inverter, low-Vt PMOS: a standard one would pull the threshold under 0.6 V at ss; long, little crowbar current
xt1n TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer threshold inverter
xt2p FSB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FSB = not TB, sharpens the slow edge
xt2n FSB TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FSB
xt3p FS FSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FS = not FSB
xt3n FS FSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FS
xfs1 PB FS PBF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts RF: well under 1 k against 4 pF, its charge (3 fF) moves PBF by under 1 mV
xfs2 PB FSB PBF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS half: the two halves' charge nearly cancels at opening

*** 2. VMID: current-mode bandgap, I = VBE/R2 + VT ln8/R1 = 5.5 uA, VMID = I R3
* node A: one PNP in parallel with R2; node B: R1 in series with eight PNPs, in parallel with R2
xmpa A VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bandgap unit, about 5.5 uA, 6/2: long for matching (its ratio sets VMID), small so VG carries under 1 pF
xmpb B VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bandgap unit
xmpc VMID VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bandgap unit into R3: VMID
xmpq IBCP VG VDD VDD sky130_fd_pr__pfet_01v8 w=27.28 l=2 nf=4 ad=3.9556 as=5.9334 pd=28.44 ps=42.66 $ IBCP = 4.55 units = 4.55 VMID / R3 = 25 uA
* IBBUF comes from the bandgap and not from the core: VMID / R3 over a high-po resistor, so the
* output buffer's tails follow its high-po loads and its swing holds over corners.
xobuf IBBUF VG VDD VDD sky130_fd_pr__pfet_01v8 w=54.6 l=2 nf=9 ad=8.797 as=8.797 pd=63.57 ps=63.57 $ IBBUF = 9.1 units = 9.1 VMID / R3 = 50 uA at tt, unit fingers of xmpc for matching
xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one vertical PNP of the kit (collector = substrate), the smallest: 2 to 4 uA
xq2 VSS VSS QE sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8 $ eight PNPs: delta VBE = VT ln 8 = 54 mV at 27 C
xr1 B QE VSS sky130_fd_pr__res_high_po_0p69 l=61.5 $ R1 = 29 k: 54 mV / 29 k = 1.85 uA of PTAT current
xr2a A VSS VSS sky130_fd_pr__res_high_po_0p35 l=204 $ R2 = 204 k = 7.0 R1: VBE / R2 (-1.26 mV/K here) cancels the PTAT slope
xr2b B VSS VSS sky130_fd_pr__res_high_po_0p35 l=204 $ R2, the same on node B
xr3 VMID VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ R3 = 126.4 k: 5.5 uA x 126.4 k = 0.70 V
xcm VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF: VMID holds against the gates' kickback
* amplifier: forces V(A) = V(B); one stage, its output is the mirror gates VG (dominant pole).
* Low-Vt PMOS pair (inputs 0.5 to 0.9 V over temperature), NMOS mirror load 4 um long: the
* output rests about 0.2 V off its mirror's diode, which with these lengths is under 1 mV of
* offset (VMID moves 5 times the offset).
xat AT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, half a unit = 5 uA
xa1 AD B AT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input B (diode side): VG follows B, so more current raises VG: negative feedback
xa2 VG A AT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input A, 8/2 near weak inversion: gm for gain, area for offset
xa3 AD AD AS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 4 um long for gain and offset
xa4 VG AD AS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, output side
xan AS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PDB low: opens the amplifier's ground, else VG (parked at VDD) leaks backwards through it
xcc VG VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: dominant pole at VG, unity gain near 1.5 MHz, under the PNP nodes' poles
* bandgap start-up and power-down
* The kick ends on VSEN, a copy of VMID without its capacitance. Released from VMID, which lagged
* the current by 0.3 us, it drove the mirrors to several times their current. From VSEN the current
* overshoots by about a quarter at ss, -40 C. Node A must not serve, because it reaches xsb2's
* threshold below the PNPs' turn-on, where the bandgap has a false state.
xsb1 SV PDBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, on only while PDB is high
xsb2 SV VSEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VSEN up: SV low, start-up off
xsb3 VG SV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the kick: pulls the bandgap mirror gates down
xsb4 SV PDBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: SV low
xof4 VG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: bandgap mirror gates to VDD
xmps VSEN VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sense unit, as xmpc
xr3s VSEN VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ a copy of R3 with only xsb2's gate on it: VSEN follows the current within a few ns
* VMID's drive: four more units into four copies of R3 hold VF at VMID's value, and a switch ties VF
* to VMID from PDB's rise until the timer TV runs out, 1.7 to 3.3 us later, so that VMID follows the
* current within about 60 ns through the first count window. Joined for good, the operating point
* of the ring bench no longer solved by source stepping at tt, -40 C, 1.89 V.
xmpd1 VF VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit as xmpc: a multi-finger device ran 0.2 % off it
xmpd2 VF VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xmpd3 VF VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xmpd4 VF VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
xr3d1 VF VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ R3 copy, one for each unit
xr3d2 VF VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ R3 copy
xr3d3 VF VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ R3 copy
xr3d4 VF VSS VSS sky130_fd_pr__res_high_po_0p35 l=126.1 $ R3 copy
xdv1 VF DR VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k against 32 k; its charge (under 1 fC) moves VMID by well under 1 mV
xdv2 VF DRB VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS half, cancels the NMOS half's charge at opening
* drive timer: DR is high while PDB is low and until TV crosses the inverter's threshold
xrv PDB TV VSS sky130_fd_pr__res_high_po_0p35 l=1200 $ RV = 1.2 M, four times RT: opens after the first count window has begun at every corner
xcv TV VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=2 $ CV = 2.8 pF, as CT
xvr TV PDBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PDB low: timer reset at once
xv1p DR TV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold inverter, as xt1p
xv1n DR TV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold inverter
xv2p DRB DR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DRB = not DR
xv2n DRB DR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DRB
.ends bias
