* Behavioural stand-in for lf (development only): ideal R and C of the first-cut values.
.subckt lf VCP VCTRL VSS
r1 VCP n1 8k
c1 n1 VSS 40p
c2 VCP VSS 3p
r3 VCP VCTRL 4k
c3 VCTRL VSS 1.5p
.ends
