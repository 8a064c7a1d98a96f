* bias start-up bench
vdd VDD 0 {vdd}
vpdb PDB 0 pulse(0 {vdd} 100n 1n 1n 10 20)
xb VDD 0 PDB IBVCO IBDIV IBBUF IBCP VMID bias
* current meters and diode-connected NMOS loads
vmvco IBVCO DVCO 0
vmdiv IBDIV DDIV 0
vmbuf IBBUF DBUF 0
vmcp IBCP DCP 0
xlvco DVCO DVCO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldiv DDIV DDIV 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf DBUF DBUF 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcp DCP DCP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the consumers' mirror gates on each diode
cgvco DVCO 0 2p
cgdiv DDIV 0 1p
cgbuf DBUF 0 1p
cgcp DCP 0 1p
* Gear integration: a start-up transient, not a clock; the trapezoidal rule rings point to
* point on these stiff bias nodes (2 % on IBVCO at ss, -40 C), which the 1 % window would read.
.options method=gear
.control
tran 2n 4u 0 2n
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
let isup = -i(vdd)
let idd_ua = isup[length(isup)-1]*1e6
let ioff_ua = isup[20]*1e6
echo "settle_us = $&settle_us"
echo "vmid_v = $&vmid_v"
echo "ibcp_ua = $&ibcp_ua"
echo "ibvco_ua = $&ibvco_ua"
echo "ibdiv_ua = $&ibdiv_ua"
echo "ibbuf_ua = $&ibbuf_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&ioff_ua"
.endc
.end
