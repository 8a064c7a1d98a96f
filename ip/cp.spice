* sicring charge pump
.subckt cp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP

*** NMOS reference: low-voltage cascode diode, gate NG
xrn IREF NG VSS sky130_fd_pr__res_high_po_1p41 l=34 $ 8 k: 25 uA x 8 k = 0.2 V lifts the cascode gate VBNC = V(IREF) above NG, sets the mirrors' Vds
xmn0c NG IREF N0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference cascode, twice the unit density for low Vgs: keeps MN0 at the mirrors' Vds
xmn0 N0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ reference, five 2/1.5 fingers like the legs' units (single 10 um fingers left the legs 14 % short): 25 uA at about 0.12 V overdrive

*** PMOS reference: a 25 uA NMOS leg pulls it from a low-voltage cascode diode
xmnb NB NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 25 uA leg that feeds the PMOS reference, same fingers and Vds as the sink legs
xmnbc VBPC IREF NB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, same as the sink legs' cascodes
xrp PG VBPC VSS sky130_fd_pr__res_high_po_1p41 l=34 $ 8 k: 0.2 V sets the PMOS cascode gate VBPC below PG, sets the source legs' Vsd
xmp0c PG VBPC P0S VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ reference cascode, twice the unit density
xmp0 P0S PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ reference, five 4/1.5 fingers like the legs' units: 25 uA at about 0.15 V overdrive


*** code bits: Ek follows Pk, EkB its complement; static, minimum size
xe0p E0B P0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EB = not P
xe0n E0B P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf0p E0 E0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E buffered, so the pin sees one gate
xf0n E0 E0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1p E1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EB = not P
xe1n E1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p E1 E1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E buffered, so the pin sees one gate
xf1n E1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p E2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EB = not P
xe2n E2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2p E2 E2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E buffered, so the pin sees one gate
xf2n E2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3p E3B P3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EB = not P
xe3n E3B P3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf3p E3 E3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E buffered, so the pin sees one gate
xf3n E3 E3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** leg cascode gates: passed to the cascode bias when enabled, clamped to the rail when not
xgn0a GN0 E0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgn0b GN0 E0B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgn0c GN0 E0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VSS
xgp0a GP0 E0 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgp0b GP0 E0B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgp0c GP0 E0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VDD
xgn1a GN1 E1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgn1b GN1 E1B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgn1c GN1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VSS
xgp1a GP1 E1 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgp1b GP1 E1B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgp1c GP1 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VDD
xgn2a GN2 E2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgn2b GN2 E2B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgn2c GN2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VSS
xgp2a GP2 E2 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgp2b GP2 E2B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgp2c GP2 E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VDD
xgn3a GN3 E3 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgn3b GN3 E3B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgn3c GN3 E3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VSS
xgp3a GP3 E3 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgp3b GP3 E3B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgp3c GP3 E3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VDD

* An idle low-Vt PMOS leg left at PG with only its cascode off leaks several uA at ff and
* 125 C, so its mirror gate is parked at VDD too.
xqp0a QP0 E0 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp0b QP0 E0B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp0c QP0 E0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VDD
xqp1a QP1 E1 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp1b QP1 E1B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp1c QP1 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VDD
xqp2a QP2 E2 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp2b QP2 E2B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp2c QP2 E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VDD
xqp3a QP3 E3 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp3b QP3 E3B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp3c QP3 E3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VDD

*** NMOS sink: 5 uA units (2/1.5, a fifth of the reference), 4 always on and 1, 2, 4, 8 by code, into X
xsnka SA NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ always-on leg, 4 units = 20 uA: code 0 is 20 uA, so adjacent codes are at most 1.25:1 apart
xsnkac X IREF SA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ its cascode, the reference cascode's density
xsnk0 SN0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 leg, 1 unit(s): one multi-finger device, matched by its whole area
xsnk0c X GN0 SN0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its cascode, gate switched by the bit
xsnk1 SN1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ bit 1 leg, 2 unit(s): one multi-finger device, matched by its whole area
xsnk1c X GN1 SN1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ its cascode, gate switched by the bit
xsnk2 SN2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ bit 2 leg, 4 unit(s): one multi-finger device, matched by its whole area
xsnk2c X GN2 SN2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ its cascode, gate switched by the bit
xsnk3 SN3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ bit 3 leg, 8 unit(s): one multi-finger device, matched by its whole area
xsnk3c X GN3 SN3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ its cascode, gate switched by the bit

*** PMOS source: 5 uA units (4/1.5) from PG, into Y
xsrca TA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ always-on leg, 4 units = 20 uA
xsrcac Y VBPC TA VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ its cascode
xsrc0 TP0 QP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit 0 leg, 1 unit(s)
xsrc0c Y GP0 TP0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its cascode, gate switched by the bit
xsrc1 TP1 QP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ bit 1 leg, 2 unit(s)
xsrc1c Y GP1 TP1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ its cascode, gate switched by the bit
xsrc2 TP2 QP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ bit 2 leg, 4 unit(s)
xsrc2c Y GP2 TP2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ its cascode, gate switched by the bit
xsrc3 TP3 QP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ bit 3 leg, 8 unit(s)
xsrc3c Y GP3 TP3 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ its cascode, gate switched by the bit

*** steering logic: upi = UP and not HOLD, upbi its complement; same for DN
* One gate each from the PFD's complementary outputs, so true and complement switch together.
xhip HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ HOLDB, static
xhin HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HOLDB
* upi = NOR(UPB, HOLD)
xu1p1 U1 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NOR series PMOS, 12/0.15: the steering edges must be fast at ss, -40 C, 1.71 V, or the switched nodes float between break and make
xu1p2 UPI HOLD U1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NOR series PMOS
xu1n1 UPI UPB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-down
xu1n2 UPI HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-down
* upbi = NAND(UP, HOLDB)
xu2p1 UPBI UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xu2p2 UPBI HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xu2n1 UPBI UP U2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS, 4/0.15 to match the NOR's edge
xu2n2 U2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
* dni = NOR(DNB, HOLD)
xv1p1 V1 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NOR series PMOS, as for UP
xv1p2 DNI HOLD V1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NOR series PMOS
xv1n1 DNI DNB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-down
xv1n2 DNI HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-down
* dnbi = NAND(DN, HOLDB)
xv2p1 DNBI DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xv2p2 DNBI HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xv2n1 DNBI DN V2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
xv2n2 V2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS

*** steering switches
* Idle current goes to the dump node VD, held at V(VCP) by a follower, so X and Y never jump
* and share no charge with the filter when they switch.
* source side: Y to VCP when upi, to VD otherwise; transmission gates, low-Vt PMOS halves
xsu1 Y UPI VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: under 20 mV drop at 95 uA at VCP = 1.0 V
xsu2 Y UPBI VCP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, low-Vt: a standard pfet is off at VCP = 1.0 V at ss and -40 C
xsu3 Y UPBI VD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ to the dump node, the same gate as to VCP
xsu4 Y UPI VD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, 1 um long: it only carries the idle current, and leaks less when VD strays (one side held on for long)
* sink side: X to VCP when dni, to VD otherwise
xsd1 X DNI VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: under 15 mV drop at 95 uA at VCP = 0.4 V
xsd2 X DNBI VCP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, low-Vt like the source side's
xsd3 X DNBI VD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ to the dump node
xsd4 X DNI VD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, 1 um long, as on the source side

*** dump follower: VD = V(VCP), always on
xft FT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ tail, 25 uA
xfi1 FD VCP FT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ + input (VCP), gate only: no load on the filter
xfi2 VD VD FT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ - input, tied to the output: unity gain
xfl1 FD FD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, diode side
xfl2 VD FD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output side
xfc VD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: holds VD through the switching edges; the OTA's single pole, about 30 MHz

*** HOLD: unity-gain buffer VMID -> VCP, running only while HOLD is high
* Two stages, because a one-stage follower's 1/gm against R1-C1's current left VCTRL 10 to
* 90 mV off VMID during the band search.
xbt0 BT0 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ enable: first stage off (no current) while HOLD is low
xbt BT PG BT0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ tail, 25 uA
xbi1 BD VCP BT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input VCP (diode side): the second stage inverts, so this is the loop's minus input
xbi2 BO1 VMID BT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input VMID, wide for gm near weak inversion
xbl1 BD BD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, diode side, 12.5 uA
xbl2 BO1 BD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output side
* second stage: NMOS common source, 75 uA pull-up (C1 charging from 0 V through R1 needs 56 uA)
xbt1 BP0 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ enable, second stage
xbp BO PG BP0 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ pull-up, 75 uA
xbn BO BO1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 load devices for 6 times the current: BO1 rests at V(BD), no systematic offset
xbc BO BO1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ Miller capacitor 1 pF: unity gain near 30 MHz, under the output pole (gm of xbn over C2)
xbo1 BO HOLD VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ HOLD switch to VCP, NMOS half, 4/0.15: a few hundred ohms, inside the loop
xbo2 BO HOLDB VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ HOLD switch, PMOS half; standard Vt: it passes only VMID, and a low-Vt one leaks into VCP at ff and 125 C
xbo3 BD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: its mirror gates to VSS, no floating node
xbo4 BO1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: second-stage gate to VSS
.ends cp
