* Behavioural stand-in for bias (development only): ideal currents and VMID.
.subckt bias VDD VSS PDB IBVCO IBDIV IBBUF IBCP VMID
i1 VDD IBVCO 50u
i2 VDD IBDIV 50u
i3 VDD IBBUF 50u
i4 VDD IBCP 25u
vm VMID VSS 0.7
.ends
