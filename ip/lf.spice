* sicring loop filter
.subckt lf VCP VCTRL VSS
xr1 VCP N1 VSS sky130_fd_pr__res_high_po_1p41 l=53.1 $ R1 = 12.5 k: sets the stabilising zero with C1; 1.41 um wide for low 1/f noise and matching
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16 $ C1 = 16 x 2.0 pF = 32 pF: zero at 400 kHz, 64 to 68 degrees over the bandwidth window; a lower zero leaves a slower phase tail (4.5 us against 3 us to settle)
xc2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ C2 = 0.56 pF = C1/57: pole at 23 MHz, smooths the pump's pulses
xr3 VCP VCTRL VSS sky130_fd_pr__res_high_po_0p69 l=20.1 $ R3 = 10 k: third pole with C3 at 53 MHz, near the reference, costs 1.6 degrees
xc3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ C3 = 0.27 pF, 0.30 pF with the wire load: about half of C2
* wire load
cw VCTRL VSS 30f
.ends lf
