* sicring top level
.subckt sicring VDD VSS REF PDB DIV_RSTB HOLD B0 B1 B2 B3 P0 P1 P2 P3 CLKP CLKN DIV VCTRL
xbias VDD VSS PDB IBVCO IBDIV IBBUF IBCP VMID bias
xvcobias VDD VSS IBVCO VMID VBP NTAIL PBG PCG NBG vcobias
xvco VDD VSS VCTRL VMID VBP NTAIL PBG PCG NBG B0 B1 B2 B3 RP RN vco
xdiv VDD VSS RP RN IBDIV DIV_RSTB DIV div16
xpfd VDD VSS REF DIV HOLD UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IBCP VMID VCP cp
xlf VCP VCTRL VSS lf
xbuf VDD VSS RP RN IBBUF CLKP CLKN buf
.ends sicring
