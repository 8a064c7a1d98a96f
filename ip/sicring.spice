* sicring: the parent that joins the seven leaf blocks (never a listed cell).
* Transmit clock multiplier: REF (50 to 62.5 MHz, CMOS) times 16 into CLKP/CLKN (0.8 to 1.0 GHz CML).
* The control logic (band, pump code, HOLD, PDB, DIV_RSTB) drives the digital ports.
.subckt sicring VDD VSS REF PDB DIV_RSTB HOLD B0 B1 B2 B3 P0 P1 CLKP CLKN DIV VCTRL
xbias VDD VSS PDB IBVCO IBDIV IBBUF IBCP VMID bias
xvco VDD VSS VCTRL VMID IBVCO B0 B1 B2 B3 RP RN vco
xdiv VDD VSS RP RN IBDIV DIV_RSTB DIV div16
xpfd VDD VSS REF DIV UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB P0 P1 HOLD IBCP VMID VCP cp
xlf VCP VCTRL VSS lf
xbuf VDD VSS RP RN IBBUF CLKP CLKN buf
.ends sicring
