* Behavioural stand-in for cp (development only): ideal switched currents, 25 uA * 2^code.
.subckt cp VDD VSS UP UPB DN DNB P0 P1 HOLD IREF VMID VCP
rib IREF VSS 10k
bup VDD VCP I = 25u*pow(2, (v(P0)>0.9)+2*(v(P1)>0.9)) * (v(UP)>0.9) * (v(HOLD)<0.9)
bdn VCP VSS I = 25u*pow(2, (v(P0)>0.9)+2*(v(P1)>0.9)) * (v(DN)>0.9) * (v(HOLD)<0.9)
bh VMID VCP I = (v(VMID)-v(VCP))/1k * (v(HOLD)>0.9)
.ends
