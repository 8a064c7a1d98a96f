* sicring output buffer
.subckt buf VDD VSS INP INN IB OUTP OUTN

* bias: unit finger W=2 L=0.5, long for matching and output resistance
xmb  IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ diode for the 50 uA input current
xmt1 S1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5    $ stage-1 tail, 10 unit fingers = 0.5 mA
xmt2 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2   $ stage-2 tail, 40 unit fingers = 2.0 mA

* stage 1: input pair. L=0.4 and W*L = 6.4 um2 a side hold the offset, which
* the ring's slow edges turn into duty error, to about 3 mV; W/L = 40 keeps it
* switching fully on 0.3 V despite the body-raised threshold
xm1a X1N INP S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7   $ input pair, INP side
xm1b X1P INN S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7   $ input pair, INN side
xr1a VDD X1N VSS sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kohm: 0.5 mA x 1 k = 0.5 V swing, enough to switch stage 2 fully
xr1b VDD X1P VSS sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kohm, matched to xr1a; 21 um2 keeps its mismatch near 0.5 %
* wire load: stage-1 outputs to stage-2 gates, 5 fF each
cw1a X1N VSS 5f
* wire load
cw1b X1P VSS 5f

* stage 2: output pair, W/L = 200 switches 2 mA on stage 1's 0.5 V; W*L = 8 um2
xm2a OUTN X1P S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9   $ output pair, OUTN side
xm2b OUTP X1N S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9   $ output pair, OUTP side
xr2a VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=4  $ 300 ohm: 2.0 mA x 300 = 0.6 V swing; 300 ohm x 0.35 pF = 105 ps, settles in a half period
xr2b VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=4  $ 300 ohm, matched to xr2a
* wire load: buffer to the four lanes, 100 fF per side
cw2a OUTP VSS 100f
* wire load
cw2b OUTN VSS 100f

.ends buf
