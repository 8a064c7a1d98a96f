* cp -- charge pump of sicring (SKY130, 1.8 V).
* Always-on PMOS source and NMOS sink, each cascoded and steered either to VCP or
* away from it: UP low, the source's current goes to VSS; DN low, the sink draws
* from VDD. The idle currents pass through a dump node held at V(VCP) by a
* follower, so the switched nodes never jump and share no charge with the filter;
* the two idle currents meet there and the follower's output carries only their
* difference (from VDD for the sink, to VSS for the source).
* The reference is IREF, 25 uA sourced by the bias block, itself a voltage across
* res_high_po there, so that pump current times the filter's R1 is a resistor
* ratio (design review DR-4).
* Pump code P1 P0 = 0..3 gives 25, 50, 100, 200 uA up and down (25 uA x 2^code):
* unit legs of 25 uA, 1 always on, 1 on for code >= 1, 2 on for code >= 2,
* 4 on for code 3; a leg is switched at its gates, never in the signal path.
* HOLD high steers both currents away from VCP and ties VCP to VMID through a
* switch and a unity-gain buffer that runs only during HOLD (it carries the
* filter's R1-C1 current while the band search holds the control voltage).
* Both reference branches are low-voltage cascodes whose cascode gate sits one
* resistor drop (25 uA x 8 k = 0.2 V) above the diode, so every mirror device in
* the pump works at the same drain voltage as its reference and the sink keeps
* its current down to VCP = 0.40 V.
* Unit sizes: NMOS 10/1.5 um, PMOS 20/1.5 um (long for matching and flicker).
* The PMOS mirrors are low-Vt: a standard pfet needs 1.3 V of gate drive at ss and
* -40 C, which at 1.71 V leaves no room for the reference leg's NMOS cascode.
* Supply current (IREF's 25 uA is the bias block's): 100 uA locked at code 1
* (PMOS reference 25, source 50, dump follower 25), 250 uA at code 3; the HOLD
* buffer adds 100 uA while HOLD is high.
*
* Ports: VDD VSS UP UPB DN DNB P0 P1 HOLD IREF VMID VCP
.subckt cp VDD VSS UP UPB DN DNB P0 P1 HOLD IREF VMID VCP

*** NMOS reference: IREF -> R -> NG, low-voltage cascode diode (gate of MN0 = NG)
xrn IREF NG VSS sky130_fd_pr__res_high_po_1p41 l=34 $ 8 k: 25 uA x 8 k = 0.2 V lifts the cascode gate VBNC = V(IREF) above NG, sets the mirrors' Vds
xmn0c NG IREF N0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference cascode, twice the unit density for low Vgs: keeps MN0 at the mirrors' Vds
xmn0 N0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference unit 10/1.5: 25 uA at about 0.12 V overdrive, long for matching and flicker

*** PMOS reference: a 25 uA NMOS unit leg pulls it through R from a PMOS low-voltage cascode diode
xmnb NB NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit leg that feeds the PMOS reference, same Vds as the sink legs
xmnbc VBPC IREF NB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, same as the sink legs' cascodes
xrp PG VBPC VSS sky130_fd_pr__res_high_po_1p41 l=34 $ 8 k: 0.2 V sets the PMOS cascode gate VBPC below PG, sets the source legs' Vsd
xmp0c PG VBPC P0S VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ reference cascode, twice the unit density
xmp0 P0S PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference unit 20/1.5: 25 uA at about 0.15 V overdrive, long for matching and flicker

*** code decode: E1 = P0 or P1 (code >= 1), E2 = P1 (code >= 2), E4 = P0 and P1 (code 3)
xd1p1 D1 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR(P0,P1) = E1B, static logic, small
xd1p2 E1B P1 D1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR series PMOS
xd1n1 E1B P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xd1n2 E1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xd1ip E1 E1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter to E1, static
xd1in E1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to E1
xd2ip E2B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E2B = not P1, static
xd2in E2B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ E2B = not P1
xd4p1 E4B P0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND(P0,P1) = E4B, static
xd4p2 E4B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND parallel PMOS
xd4n1 E4B P0 D4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ NAND series NMOS
xd4n2 D4 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ NAND series NMOS
xd4ip E4 E4B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter to E4, static
xd4in E4 E4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter to E4
xd2jp E2 E2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ E2 = P1 buffered, static
xd2jn E2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ E2 = P1 buffered

*** leg cascode gates: transmission gate to the cascode bias when enabled, clamp to the rail when not
* NMOS legs B (x1, E1), C (x2, E2), D (x4, E4); gate nodes GN1 GN2 GN4
xgnb1 GN1 E1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, static, minimum
xgnb2 GN1 E1B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half of the gate
xgnb3 GN1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VSS
xgnc1 GN2 E2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgnc2 GN2 E2B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgnc3 GN2 E2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off
xgnd1 GN4 E4 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC
xgnd2 GN4 E4B IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBNC, PMOS half
xgnd3 GN4 E4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off
* PMOS legs B, C, D; gate nodes GP1 GP2 GP4
xgpb1 GP1 E1 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgpb2 GP1 E1B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgpb3 GP1 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: cascode gate to VDD
xgpc1 GP2 E2 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgpc2 GP2 E2B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgpc3 GP2 E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off
xgpd1 GP4 E4 VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC
xgpd2 GP4 E4B VBPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass VBPC, PMOS half
xgpd3 GP4 E4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off

* PMOS legs' mirror gates too: a low-Vt leg left at PG with only its cascode off leaks
* several uA at ff and 125 C, so an idle leg has both gates at VDD (two devices off in series)
xqp11 QP1 E1 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, static, minimum
xqp12 QP1 E1B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp13 QP1 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off: mirror gate to VDD
xqp21 QP2 E2 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp22 QP2 E2B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp23 QP2 E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off
xqp41 QP4 E4 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG
xqp42 QP4 E4B PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass PG, PMOS half
xqp43 QP4 E4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg off

*** NMOS sink: mirror units (gate NG) and cascodes into node X
xmna SA NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ leg A, 1 unit, always on
xmnac X IREF SA VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, like the reference's
xmnb1 SB NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ leg B, 1 unit
xmnbc1 X GN1 SB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, gate switched by E1
xmnc SC NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ leg C, 2 units
xmncc X GN2 SC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, gate switched by E2
xmnd SD NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ leg D, 4 units
xmndc X GN4 SD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ its cascode, gate switched by E4

*** PMOS source: mirror units (gate PG) and cascodes into node Y
xmpa TA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg A, 1 unit, always on
xmpac Y VBPC TA VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 m=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its cascode, like the reference's
xmpb1 TB QP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg B, 1 unit
xmpbc1 Y GP1 TB VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 m=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its cascode, gate switched by E1
xmpc TC QP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg C, 2 units
xmpcc Y GP2 TC VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its cascode, gate switched by E2
xmpd TD QP4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg D, 4 units
xmpdc Y GP4 TD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its cascode, gate switched by E4

*** steering logic: upi = UP and not HOLD, upbi its complement; same for DN.
* One gate each from the PFD's complementary outputs, so true and complement switch together.
xhip HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ HOLDB, static
xhin HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HOLDB
* upi = NOR(UPB, HOLD)
xu1p1 U1 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR series PMOS, 4/0.15 drives the steering gates in about 100 ps
xu1p2 UPI HOLD U1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR series PMOS
xu1n1 UPI UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xu1n2 UPI HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
* upbi = NAND(UP, HOLDB)
xu2p1 UPBI UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
xu2p2 UPBI HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
xu2n1 UPBI UP U2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND series NMOS, 2/0.15 to match the NOR's edge
xu2n2 U2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND series NMOS
* dni = NOR(DNB, HOLD)
xv1p1 V1 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR series PMOS, as for UP
xv1p2 DNI HOLD V1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR series PMOS
xv1n1 DNI DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xv1n2 DNI HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
* dnbi = NAND(DN, HOLDB)
xv2p1 DNBI DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
xv2p2 DNBI HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up
xv2n1 DNBI DN V2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND series NMOS
xv2n2 V2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND series NMOS

*** steering switches
* The idle current goes to a dump node VD that a follower holds at V(VCP): the nodes X and Y
* then rest at V(VCP) and share no charge with the filter when they switch (with X resting
* near VDD and Y near VSS the pump put 40 to 100 fC a cycle into VCP). Both idle currents meet
* at VD, so the follower carries only their difference; the sink's idle current thus comes
* from VDD and the source's goes to VSS through the follower's output.
* source side: Y to VCP when upi, to VD otherwise; transmission gates, low-Vt PMOS halves
xsu1 Y UPI VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: under 40 mV drop at 200 uA at VCP = 1.0 V
xsu2 Y UPBI VCP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, low-Vt: a standard pfet is off at VCP = 1.0 V at ss and -40 C
xsu3 Y UPBI VD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ to the dump node, the same gate as to VCP
xsu4 Y UPI VD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, 1 um long: it only carries the idle current, and leaks less when VD strays (one side held on for long)
* sink side: X to VCP when dni, to VD otherwise
xsd1 X DNI VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: under 30 mV drop at 200 uA at VCP = 0.4 V
xsd2 X DNBI VCP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, low-Vt like the source side's
xsd3 X DNBI VD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ to the dump node
xsd4 X DNI VD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS half, 1 um long, as on the source side

*** dump follower: VD = V(VCP), always on; 5-transistor OTA, low-Vt PMOS pair
xft FT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail, one PMOS unit = 25 uA
xfi1 FD VCP FT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ + input (VCP), gate only: no load on the filter
xfi2 VD VD FT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ - input, tied to the output: unity gain
xfl1 FD FD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, diode side
xfl2 VD FD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output side
xfc VD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: holds VD through the switching edges; the OTA's single pole, about 30 MHz

*** HOLD: unity-gain buffer VMID -> VCP, running only while HOLD is high
* Two stages: a follower of one stage has an output impedance of 1/gm (about 1.5 k), which
* against R1-C1's current left VCTRL 10 to 90 mV off VMID during the band search.
* First stage: low-Vt PMOS pair (its inputs are near 0.7 V, the tail needs headroom under 1.71 V).
xbt0 BT0 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ enable: first stage off (no current) while HOLD is low
xbt BT PG BT0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail, one PMOS unit = 25 uA
xbi1 BD VCP BT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input VCP (diode side): the second stage inverts, so this is the loop's minus input
xbi2 BO1 VMID BT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input VMID, wide for gm near weak inversion
xbl1 BD BD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, diode side, 12.5 uA
xbl2 BO1 BD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output side
* second stage: NMOS common source, three PMOS units (75 uA) of pull-up: sources up to 75 uA
* (C1 charging from 0 V through R1 needs 56 uA) and sinks as much as needed
xbt1 BP0 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ enable, second stage
xbp BO PG BP0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pull-up, 3 units = 75 uA
xbn BO BO1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 load devices for 6 times the current: BO1 rests at V(BD), no systematic offset
xbc BO BO1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ Miller capacitor 1 pF: unity gain near 30 MHz, under the output pole (gm of xbn over C2)
xbo1 BO HOLD VCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ HOLD switch to VCP, NMOS half, 4/0.15: a few hundred ohms, inside the loop
xbo2 BO HOLDB VCP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ HOLD switch, PMOS half; standard Vt: it passes only VMID, and a low-Vt one leaks into VCP at ff and 125 C
xbo3 BD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: its mirror gates to VSS, no floating node
xbo4 BO1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer off: second-stage gate to VSS
.ends cp
