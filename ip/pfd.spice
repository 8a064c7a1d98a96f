* sicring phase-frequency detector
.subckt pfd VDD VSS REF DIV HOLD UP UPB DN DNB

* phase detection
xffu REF VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1   $ UP flip-flop, set by REF rising
xffd DIV VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1   $ DN flip-flop, set by DIV rising
* reset: active low when both outputs are set, held until the later has fallen, and all through HOLD
xrn UP DN HOLD VSS VSS VDD VDD RSTB sky130_fd_sc_hd__a21oi_1    $ from the sharp driver outputs; HOLD clears both flip-flops so the first edges after the close pair up

* UP output: QU -> inverter -> driver = UP ; QU -> pass gate -> driver = UPB
xmnu1 QUB QU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ true path, first inversion; small, it only drives one driver
xmpu1 QUB QU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ pull-up 2x the NMOS for equal edges
xmnut QU VDD QUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ always-on pass gate, minimum: its delay stands in for the first inverter's
xmput QU VSS QUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ pass gate PMOS half, passes the high level in full
xmnu2 UP QUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ UP driver: edges under 50 ps into the pump's switch gates
xmpu2 UP QUB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    $ UP driver pull-up, 2x the NMOS for equal edges
xmnu3 UPB QUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ UPB driver, as the UP driver
xmpu3 UPB QUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ UPB pull-up narrower than UP's: puts its rising edge on UP's falling edge (skew bench, tt)

* DN output: the same structure from QD
xmnd1 QDB QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ true path, first inversion
xmpd1 QDB QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ pull-up 2x the NMOS
xmndt QD VDD QDT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ always-on pass gate, as for UP
xmpdt QD VSS QDT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ pass gate PMOS half
xmnd2 DN QDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ DN driver, as UP
xmpd2 DN QDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    $ DN driver pull-up
xmnd3 DNB QDT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ DNB driver, as UPB
xmpd3 DNB QDT VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ DNB driver pull-up, as UPB

.ends pfd
