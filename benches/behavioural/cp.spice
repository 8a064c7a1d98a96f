* Behavioural stand-in for cp (development only): ideal switched currents, 5 uA x (4 + code).
.subckt cp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP
rib IREF VSS 10k
bup VDD VCP I = 5u*(4 + (v(P0)>0.9) + 2*(v(P1)>0.9) + 4*(v(P2)>0.9) + 8*(v(P3)>0.9)) * (v(UP)>0.9) * (v(HOLD)<0.9)
bdn VCP VSS I = 5u*(4 + (v(P0)>0.9) + 2*(v(P1)>0.9) + 4*(v(P2)>0.9) + 8*(v(P3)>0.9)) * (v(DN)>0.9) * (v(HOLD)<0.9)
bh VMID VCP I = (v(VMID)-v(VCP))/1k * (v(HOLD)>0.9)
.ends
