* sicring divide-by-16

* One CML latch of mu units (unit = 50 uA tail); each device is one device of mu fingers.
* Transparent while CK is high: Q follows D. RST high forces Q low, QB high.
* rl: length of the 0.69 um res_high_po load, R = 526 + 471*l ohm at tt,
* chosen so that the swing mu*50uA*R is about 0.56 V at tt (0.48 V at ff, 125 C):
* a smaller swing leaves the off clock device conducting at ff, 125 C and the
* stage stops dividing (see the design note on the hot fast corner).
.subckt div16_latch VDD VSS D DB CK CKB Q QB RST NB mu=1 rl=22.779
* diffusion strips of mu fingers: drains between fingers, sources at both ends
.param ndrain={floor((mu+1)/2)} nsource={floor(mu/2)+1}
xrq  VDD Q  VSS sky130_fd_pr__res_high_po_0p69 l={rl}   $ load: swing = tail current x R, about 0.56 V
xrqb VDD QB VSS sky130_fd_pr__res_high_po_0p69 l={rl}   $ load, same as above
xmd  QB D  s1 VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource}  $ sense pair: minimum L for speed, 50 uA switches fully on the 0.56 V swing
xmdb Q  DB s1 VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource}  $ sense pair, as above
xmx  Q  QB s2 VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource}  $ cross pair: loop gain gm*R about 2.5 holds the state
xmxb QB Q  s2 VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource}  $ cross pair, as above
xmc  s1 CK  t VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource}  $ clock pair: steers the tail, minimum L for speed
xmcb s2 CKB t VSS sky130_fd_pr__nfet_01v8 w={mu} l=0.15 nf={mu} ad={0.29*ndrain} as={0.29*nsource} pd={2.58*ndrain} ps={2.58*nsource} $ clock pair, as above
xmr  Q  RST t VSS sky130_fd_pr__nfet_01v8 w={2*mu} l=0.15 nf={mu} ad={0.58*ndrain} as={0.58*nsource} pd={4.58*ndrain} ps={4.58*nsource}  $ reset: one device against two in series, twice as wide, takes the tail
xmt  t  NB VSS VSS sky130_fd_pr__nfet_01v8 w={4*mu} l=0.5 nf={mu} ad={1.16*ndrain} as={1.16*nsource} pd={8.58*ndrain} ps={8.58*nsource}  $ tail: copy of the IB diode, 50 uA a unit
* wire load
cwq  Q  VSS 5f
* wire load
cwqb QB VSS 5f
.ends div16_latch

* Divide-by-2: master transparent on CK high, slave on CK low, inverting feedback.
.subckt div16_div2 VDD VSS CK CKB Q QB RST NB mu=1 rl=22.779
xm VDD VSS QB Q CK CKB mq mqb RST NB div16_latch mu={mu} rl={rl}   $ master: D from the slave's QB (inversion makes the toggle)
xs VDD VSS mq mqb CKB CK Q QB RST NB div16_latch mu={mu} rl={rl}   $ slave: same size, output drives the next stage's clock
.ends div16_div2

.subckt div16 VDD VSS INP INN IB RSTB DIV
* bias: the 50 uA reference
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IB diode, unit of every tail; L=0.5 for matching and output resistance

* reset inverter: RST = not RSTB
xmrn RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static signal, drives about 60 fF of reset gates
xmrp RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the NMOS for mobility
* wire load
cwrst RST VSS 5f

* input buffer, two CML gain stages, the second with hysteresis: the ring's
* 0.3 V swing at 0.4 GHz is a slow edge; the first stage needs a sharp, full
* clock or both its latches are transparent together and it toggles twice.
* stage A: small NMOS pair on the ring's CML level, 200 uA, resistor loads
xaip ab INP at VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 4 um a side: gm for a gain near 2 at 200 uA, input capacitance kept small
xain aa INN at VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as above
xat  at IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ tail 4 units = 200 uA
xarp VDD aa VSS sky130_fd_pr__res_high_po_0p69 l=4.72   $ 2.75 kohm: 0.55 V full swing at 200 uA
xarn VDD ab VSS sky130_fd_pr__res_high_po_0p69 l=4.72   $ as above
* wire load
cwaa aa VSS 5f
* wire load
cwab ab VSS 5f
* stage B: drives the clock pairs of the first divide-by-2; 300 uA pair plus a
* 100 uA cross-coupled pair for hysteresis, so the clock snaps through the
* switching region even at 0.2 GHz, 125 C
xbip ckb aa bt VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32  $ 6 um a side: switches 300 uA fully on the 0.55 V swing
xbin ck  ab bt VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32  $ as above
xbt  bt IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32       $ tail 6 units = 300 uA
xbxp ck  ckb bx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ hysteresis pair: a third of the signal pair's current, small enough that 4 GHz still switches
xbxn ckb ck  bx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as above
xbxt bx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16      $ tail 2 units = 100 uA
xbrp VDD ck  VSS sky130_fd_pr__res_high_po_0p69 l=2.07   $ 1.5 kohm: 0.6 V swing at 400 uA, a clean switch of the first stage's clock pairs
xbrn VDD ckb VSS sky130_fd_pr__res_high_po_0p69 l=2.07   $ as above
* wire load
cwck  ck  VSS 5f
* wire load
cwckb ckb VSS 5f

* four divide-by-2 stages, current scaled with frequency
x1 VDD VSS ck  ckb  d2  d2b  RST IB div16_div2 mu=6 rl=2.867  $ 300 uA a latch, 1.88 kohm: divides beyond 3 GHz at every corner
x2 VDD VSS d2  d2b  d4  d4b  RST IB div16_div2 mu=4 rl=4.854  $ 200 uA, 2.81 kohm: half the input rate
x3 VDD VSS d4  d4b  d8  d8b  RST IB div16_div2 mu=2 rl=10.829 $ 100 uA, 5.63 kohm: a quarter
x4 VDD VSS d8  d8b  d16 d16b RST IB div16_div2 mu=1 rl=22.779 $ 50 uA, 11.25 kohm: an eighth

* CML-to-CMOS: NMOS pair with PMOS mirror load, then a PMOS common source
xcn1 ca  d16  ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ pair: 100 uA switches fully on 0.56 V
xcn2 cb  d16b ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ as above
xct  ct IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ tail 2 units = 100 uA
xcp1 ca ca VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror diode
xcp2 cb ca VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror output: cb goes to VDD when d16 high
xcs  cc cb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ common source: off with cb at VDD, on strongly at cb about 1 V
xcl  cc IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 50 uA pull-down, far below the PMOS on current
* wire load
cwca ca VSS 5f
* wire load
cwcb cb VSS 5f
* wire load
cwcc cc VSS 5f
* cc = not d16; DIV = d16 and RSTB = not (cc or not RSTB): NOR2 of cc and RST
xgn1 dn cc  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NOR pull-down
xgn2 dn RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NOR pull-down
xgp1 dm cc  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series PMOS, twice of twice for mobility and stack
xgp2 dn RST dm  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as above
* wire load
cwdn dn VSS 5f
* output: two inverters to drive the PFD flip-flop clock pins and the wire
xon1 de dn  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ buffer
xop1 de dn  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ buffer
* wire load
cwde de VSS 5f
xon2 DIV de VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ driver
xop2 DIV de VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ driver
* wire load
cwdiv DIV VSS 5f
.ends div16
