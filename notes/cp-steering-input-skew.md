# cp: both PMOS cascodes off at the start of an UP pulse

**What failed.** With attempt 1's steering inputs driving the cascode gate drivers, both PMOS
steering cascodes were off for about 150 ps at the start of every UP pulse. SOURCE rose
230 mV, its recovery into VCP took about 300 ps, and the pulsed up current read 4 % over its
DC value at tt, 125 C (development deck, not kept).

**Cause.** UPBI came from UP through a NAND and UPI from UPB through a NOR. UPB trails UP, and
the NOR's series PMOS are slow, so UPBI fell 100 to 130 ps before UPI rose. The dump cascode's
gate then reached VDD before the VCP cascode's gate fell, and the NMOS pull-down into VBPS
cannot start until UPI is a threshold above VBPS (0.3 to 0.9 V).

**Fix.** Both phases come from UP alone: a NAND with HOLDB, one inverter to UPI, two to UPBI,
and a weak cross-coupled inverter pair between UPI and UPBI so that they cross together. The
same is done for DN. The turn-on side of each cascode gate driver is the strong one (a low-Vt
16/0.15 NMOS down to VBPS, a low-Vt 32/0.35 PMOS up to VBNS), so a cascode turns on before its
partner turns off. In the same deck the up/down mismatch at tt, 125 C fell from 3.6 to 6.6 %
to 0.5 to 3.5 %.
