* sicring loop filter
.subckt lf VCP VCTRL VSS
xr1 VCP N1 VSS sky130_fd_pr__res_high_po_1p41 l=53.1 $ R1 = 12.5 k: sets the stabilising zero with C1; 1.41 um wide for low 1/f noise and matching
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 $ C1 = 28 x 1.82 pF = 50.9 pF: zero at 250 kHz, a 6:1 spread from crossover for 65 degrees
xc2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ C2 = 0.895 pF = C1/57: pole at 14.5 MHz, smooths the pump's pulses, costs 6 degrees
xr3 VCP VCTRL VSS sky130_fd_pr__res_high_po_0p69 l=20.1 $ R3 = 10 k: third pole with C3 at 53 MHz, near the reference, costs 1.6 degrees
xc3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ C3 = 0.27 pF, 0.30 pF with the wire load: a third of C2, so R3-C3 loads the main filter little
* wire load
cw VCTRL VSS 30f
.ends lf
