* bias start-up bench
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vpdb PDB 0 pulse(0 {vdd} 100n 1n 1n 10 20)
xb VDDB 0 PDB IBVCO IBDIV IBBUF IBCP VMID bias

* current meters
vmvco IBVCO IB 0
vmdiv IBDIV DDIV 0
vmbuf IBBUF DBUF 0
vmcp IBCP IREF 0

* divider and buffer: diode-connected NMOS loads and the consumers' mirror gates
xldiv DDIV DDIV 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf DBUF DBUF 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cgdiv DDIV 0 1p
cgbuf DBUF 0 1p

* VCO bias cell on IBVCO and VMID
xvcobias VDD 0 IB VMID VBP NTAIL PBG PCG NBG vcobias

* the VCO's gate loads on the bias lines, at band 8 (the search's first trial)
* Each stand-in has its line's gate area at the VCO's gate length, with source, drain and bulk on
* the rail, so its channel is inverted whenever the VCO's devices conduct and its junctions carry
* no charge. A device in saturation counts two thirds of its gate.
* VBP: the cells' always-on loads (6 x 7.2), bank bit 3 (6 x 4.8) and xru (4.8), all in triode
xgvbp VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=76.8 l=0.7 nf=128
* NTAIL: xtb (3 x 24), xtu3 (3 x 16) and xrus (8) in saturation, the cells' idle units (3 x 14) at zero Vds
xgntail 0 NTAIL 0 0 sky130_fd_pr__nfet_01v8 w=127.3 l=1 nf=64
* PCG: the triode servo's tail xta (64/8) in saturation; the level control's xlg1 and xlg2 are below
xgpcg VDD PCG VDD VDD sky130_fd_pr__pfet_01v8 w=42.67 l=8 nf=6
* NBG: the triode servo's level-shift sinks xsa and xsb (2 x 2/1) in saturation
xgnbg 0 NBG 0 0 sky130_fd_pr__nfet_01v8 w=2.67 l=1

* level control, copied from the VCO: PBG and PCG tails, xlp1 on VCTRL and xlp2 on VMID
xlt1 LS1 PBG VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=8 nf=3 ad=4.331 as=4.331 pd=31.03 ps=31.03
xlt2 LS2 PBG VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=8 nf=3 ad=4.331 as=4.331 pd=31.03 ps=31.03
xlg1 LS1 PCG VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=8 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xlg2 LS2 PCG VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=8 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xlp1 LDUM VCTRL LS1 LS1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlp2 NLC VMID LS2 LS2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrdeg1 LS1 RDEG1 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg2 RDEG1 RDEG2 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg3 RDEG2 RDEG3 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg4 RDEG3 RDEG4 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg5 RDEG4 RDEG5 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg6 RDEG5 RDEG6 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg7 RDEG6 RDEG7 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg8 RDEG7 RDEG8 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg9 RDEG8 RDEG9 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xrdeg10 RDEG9 LS2 0 sky130_fd_pr__res_high_po_0p69 l=5.98
xln1 LDUM LDUM 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xln2 NLC NLC 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* NLC: the triode replica's sink xrts (55.25/1) and the tuning tail's xtn1 (10.2/1) in saturation
xgnlc 0 NLC 0 0 sky130_fd_pr__nfet_01v8 w=43.63 l=1 nf=20

* pump held at pump code 5 into the loop filter, its reference on IBCP
vhold HOLD 0 {vdd}
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}
vp0 P0 0 {vdd}
vp1 P1 0 0
vp2 P2 0 {vdd}
vp3 P3 0 0
xcp VDD 0 UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP cp
xlf VCP VCTRL 0 lf

* Gear integration: a start-up transient, not a clock; the trapezoidal rule rings point to
* point on these stiff bias nodes (2 % on IBVCO at ss, -40 C), which the 1 % window would read.
* Device bypass off, as in every bench deck (notes/bench-device-bypass.md).
.options method=gear bypass=0
.control
tran 2n 8u 0 2n
let ivco = i(vmvco)
let iend = ivco[length(ivco)-1]
let dev = abs(ivco/iend - 1)
meas tran tlast when dev=0.01 cross=last
let settle_us = (tlast - 100n)*1e6
let vm = v(vmid)
let vmid_v = vm[length(vm)-1]
let icp = i(vmcp)
let ibcp_ua = icp[length(icp)-1]*1e6
let ibvco_ua = iend*1e6
let idv = i(vmdiv)
let ibdiv_ua = idv[length(idv)-1]*1e6
let ibf = i(vmbuf)
let ibbuf_ua = ibf[length(ibf)-1]*1e6
let isup = -i(vddb)
let idd_ua = isup[length(isup)-1]*1e6
let ioff_ua = isup[20]*1e6

* the first count window opens 1.15 us after PDB rises
meas tran vmid_open find v(vmid) at=1.25u
meas tran pbg_open find v(pbg) at=1.25u
let pg = v(pbg)
let vmid_start_mv = abs(vmid_open - vmid_v)*1e3
let pbg_start_mv = abs(pbg_open - pg[length(pg)-1])*1e3

echo "settle_us = $&settle_us"
echo "vmid_v = $&vmid_v"
echo "ibcp_ua = $&ibcp_ua"
echo "ibvco_ua = $&ibvco_ua"
echo "ibdiv_ua = $&ibdiv_ua"
echo "ibbuf_ua = $&ibbuf_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&ioff_ua"
echo "vmid_start_mv = $&vmid_start_mv"
echo "pbg_start_mv = $&pbg_start_mv"
.endc
.end
