* sicring charge pump
.subckt cp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP

*** NMOS reference: low-voltage cascode diode, gate NG
xrn IREF NG VSS sky130_fd_pr__res_high_po_1p41 l=43 $ 10 k: 25 uA x 10 k lifts the cascode gate V(IREF) above NG and sets N0, the mirrors' Vds, near 0.25 V
xmn0c NG IREF N0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference cascode at the steering cascodes' density (20/0.5 at 50 uA), so SINK sits at N0 at the table's codes
xmn0 N0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ reference, five 2/1.5 fingers like the legs' units: 25 uA

*** PMOS reference: 30 uA pulled from a diode-connected cascode, PG shifted up by 5 uA through xrp
* The cascode has the steering cascodes' density, which leaves it no room below a diode node at PG:
* xmps adds 5 uA that drops 0.49 V across xrp, so the cascode's drain PX sits that far under PG.
xmnb NB NG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 30 uA leg, six of the sink's units: 25 uA for xmp0 and 5 uA for xmps
xmnbc PX IREF NB VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ its cascode, gate V(IREF): the density of xmn0c, so NB sits at N0
xmps PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 5 uA unit, diode-connected: the level-shift current
xrp PG PX VSS sky130_fd_pr__res_high_po_0p35 l=97 $ 97 k: 5 uA x 97 k = 0.49 V sets P0S, the source legs' Vsd, near 0.40 V
xmp0c PX PX P0S VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ reference cascode, diode-connected, at the steering cascodes' density (20/1 at 50 uA): P0S = PX + its Vsg
xmp0 P0S PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ reference, five 4/1.5 fingers like the legs' units: 25 uA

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

*** leg mirror gates: NG or PG when the bit is set, the rail when not
xqn0a QN0 E0 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG
xqn0b QN0 E0B NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG, PMOS half
xqn0c QN0 E0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VSS
xqn1a QN1 E1 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG
xqn1b QN1 E1B NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG, PMOS half
xqn1c QN1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VSS
xqn2a QN2 E2 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG
xqn2b QN2 E2B NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG, PMOS half
xqn2c QN2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VSS
xqn3a QN3 E3 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG
xqn3b QN3 E3B NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass NG, PMOS half
xqn3c QN3 E3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VSS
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

*** NMOS sink: 5 uA units (2/1.5), 4 always on and 1, 2, 4, 8 by code, all drains on SINK
xsnka SINK NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ always-on leg, 4 units = 20 uA: code 0 is 20 uA, so adjacent codes are at most 1.25:1 apart
xsnk0 SINK QN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 leg, 1 unit(s): one multi-finger device, matched by its whole area
xsnk1 SINK QN1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ bit 1 leg, 2 unit(s): one multi-finger device, matched by its whole area
xsnk2 SINK QN2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ bit 2 leg, 4 unit(s): one multi-finger device, matched by its whole area
xsnk3 SINK QN3 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ bit 3 leg, 8 unit(s): one multi-finger device, matched by its whole area

*** PMOS source: 5 uA units (4/1.5) from PG, all drains on SOURCE
xsrca SOURCE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ always-on leg, 4 units = 20 uA
xsrc0 SOURCE QP0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit 0 leg, 1 unit(s)
xsrc1 SOURCE QP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ bit 1 leg, 2 unit(s)
xsrc2 SOURCE QP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ bit 2 leg, 4 unit(s)
xsrc3 SOURCE QP3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ bit 3 leg, 8 unit(s)

*** steering cascodes: each source's current to VCP or to its dump node
* The on cascode holds SINK (SOURCE) at its gate line less one Vgs, whichever of the pair is on, so the
* node carries the same charge in both states and shares none with VCP.
xsdv VCP GDV SINK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ sink to VCP: 20/0.5 keeps 0.15 V Vdsat at 50 uA, room above SINK at VCP = 0.40 V
xsdr DS GDR SINK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ sink to its dump node DS, the same device
xsuv VCP GUV SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ source to VCP: low-Vt for headroom at VCP = 1.00 V and 1.71 V; 1 um long, since a 0.5 um one moves SOURCE 40 mV/V with its drain
xsur DU GUR SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ source to its dump node DU, the same device

*** dump nodes: each dump cascode's drain held inside the window by a follower on a rail
* A cascode's drain pulls its source, so with the dumps on the rails SINK and SOURCE moved 9 and
* 14 mV per volt between the dump drain and VCP. Each side has its own follower, gate on a rail, so
* the nodes have no shared state and no loop, and both dumps stop together in a reset pulse.
xsds VDD VDD DS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink's dump follower, gate on VDD: 2/1 puts DS at 0.56 to 0.77 V at codes 5 and 6, low for the sink's current at VCP = 0.40 V
xrds VDD DS VSS sky130_fd_pr__res_high_po_0p35 l=250 $ 250 k: a DC path for DS while its follower is off, so source stepping finds the node
xsus VSS VSS DU VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ source's dump follower, gate on VSS: DU one Vsg up, 0.58 to 0.91 V at codes 5 and 6
xrdu DU VSS VSS sky130_fd_pr__res_high_po_0p35 l=250 $ as xrds, for DU

*** NMOS cascode gate line VBNS: a copy of the NMOS reference, buffered
xlnp BRN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 30 uA: 25 for the copy, 5 for the follower's replica
xlnr BRN NGL VSS sky130_fd_pr__res_high_po_1p41 l=43 $ as xrn
xlnc NGL BRN NL0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xmn0c: BRN follows V(IREF) over corners
xlnd NL0 NGL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as xmn0
xlnf GFN GFN BRN BRN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower replica, one 5 uA unit: GFN = BRN less the follower's Vsg
xlns GFN NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its 5 uA sink
* A PMOS follower: an NMOS one would need its gate above VDD at ss, -40 C. The rising cascode gates
* draw about 100 fC a cycle from VBNS; 50 uA keeps the follower's shift from that under 10 mV.
xlnb VBNS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ follower bias, 10 units = 50 uA
xlnt VSS GFN VBNS VBNS sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ follower, ten replicas' width: VBNS = BRN
xlncap VBNS VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF: a cascode gate's charge (about 50 fC) moves VBNS about 6 mV

*** PMOS cascode gate line VBPS: a copy of the PMOS reference, buffered
xlpl NBL NG VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 35 uA: 25 for the copy's xlp0, 5 for xlps, 5 from the follower's replica
xlplc PXL IREF NBL VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ its cascode, as xmnbc
xlps PGL PGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmps
xlpr PGL PXL VSS sky130_fd_pr__res_high_po_0p35 l=97 $ as xrp
xlpc PXL PXL P0L VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xmp0c: PXL follows PX over corners
xlp0 P0L PGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ as xmp0
xlpu GFP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower replica's 5 uA
xlpg GFP GFP PXL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower replica, one unit: GFP = PXL plus the follower's Vgs
* The falling PMOS cascode gates put about 130 fC a cycle into VBPS; the NMOS follower's 50 uA bias
* sinks it.
xlpt VDD GFP VBPS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ follower, ten replicas' width: VBPS = PXL
xlpb VBPS NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ follower bias, 10 units = 50 uA
xlpcap VBPS VDD sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, as xlncap

*** cascode gate drivers: NMOS gates between VSS and VBNS, PMOS gates between VBPS and VDD
* The turn-on side of each driver is the strong one: a cascode that turns off a little after its
* partner turns on keeps SINK and SOURCE from collapsing between them.
xdvp GDV DNBI VBNS VBNS sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ GDV up to VBNS: low-Vt and 32/0.35, its gate drive is only V(VBNS)
xdvn GDV DNBI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GDV down
xdrp GDR DNI VBNS VBNS sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ GDR up, as xdvp
xdrn GDR DNI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GDR down
xuvn GUV UPI VBPS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ GUV down to VBPS: low-Vt, 16/0.15, its source sits 0.3 to 0.9 V up on VBPS
xuvp GUV UPI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GUV up
xurn GUR UPBI VBPS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ GUR down, as xuvn
xurp GUR UPBI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GUR up
* Each driver's input edge kicks its output through the driver's own Cgd; a capacitor from the
* complementary input cancels most of it.
xkdv DNI GDV sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 11 fF, xdvp's and xdvn's Cgd
xkdr DNBI GDR sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ as xkdv
xkuv UPBI GUV sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ about 5 fF, xuvn's and xuvp's Cgd
xkur UPI GUR sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ as xkuv

*** steering inputs: UPI = UP and not HOLD, UPBI its complement; the same for DN
* Both phases come from UP (DN) alone: UPB trails UP by up to 130 ps, which left the cascodes both off
* at the pulse's start. The weak cross-coupled pair makes the two phases cross together.
xhip HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ HOLDB, static
xhin HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HOLDB
* UPI, UPBI
xua1 UX UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND(UP, HOLDB) pull-up
xua2 UX HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xua3 UX UP UY VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
xua4 UY HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
xuip UPI UX VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UPI: 12/0.15, it drives a 16 um driver and a kick capacitor
xuin UPI UX VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ UPI pull-down
xump UZ UX VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ UPBI's first stage, half size
xumn UZ UX VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ UPBI's first stage
xucp UPBI UZ VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UPBI, as UPI
xucn UPBI UZ VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ UPBI pull-down
xuw1p UPBI UPI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak cross-coupled pair, a quarter of the drivers: pulls UPBI across with UPI
xuw1n UPBI UPI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pair
xuw2p UPI UPBI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pair, the other way
xuw2n UPI UPBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pair
* DNI, DNBI
xda1 DX DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND(DN, HOLDB) pull-up
xda2 DX HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND pull-up
xda3 DX DN DY VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
xda4 DY HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND series NMOS
xdip DNI DX VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ DNI: 12/0.15, it drives a 16 um driver and a kick capacitor
xdin DNI DX VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DNI pull-down
xdmp DZ DX VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DNBI's first stage, half size
xdmn DZ DX VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ DNBI's first stage
xdcp DNBI DZ VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ DNBI, as DNI
xdcn DNBI DZ VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DNBI pull-down
xdw1p DNBI DNI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak cross-coupled pair, a quarter of the drivers: pulls DNBI across with DNI
xdw1n DNBI DNI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pair
xdw2p DNI DNBI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak pair, the other way
xdw2n DNI DNBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pair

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
* The HOLD switch is two in series, and only their middle node M is parked on VMID while HOLD is
* low. Parking BO itself let the second stage's pull-down and its Miller capacitor draw tens of uA
* from VMID (5.5 uA into 126 k) as HOLD fell: VMID fell 0.2 V at ss and took microseconds to return.
xbo1 BO HOLD M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ HOLD switch, buffer side, NMOS half, 4/0.15: a few hundred ohms, inside the loop
xbo2 BO HOLDB M VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ HOLD switch, buffer side, PMOS half; standard Vt: a low-Vt one leaks at ff and 125 C
xbo7 M HOLD VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ HOLD switch, filter side, NMOS half, as xbo1
xbo8 M HOLDB VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ HOLD switch, filter side, PMOS half, as xbo2
xbo3 BD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: its mirror gates to VSS, no floating node
xbo4 BO1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: second-stage gate to VSS
* While HOLD is low BO floats and leaks up toward VDD; M, parked on VMID, keeps the filter side's
* switch at most the window's half-width from VCP, so it has little voltage across it.
xbo5 M HOLDB VMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park M on VMID, NMOS half, minimum: M carries tens of fF
xbo6 M HOLD VMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park M on VMID, PMOS half
.ends cp

