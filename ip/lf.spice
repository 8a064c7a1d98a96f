* lf -- third-order passive loop filter of sicring (SKY130).
* Series R1-C1 and C2 from VCP to VSS, R3 from VCP to VCTRL, C3 from VCTRL to VSS,
* on cap_mim_m3_1 (bottom plate, c1, on VSS) and res_high_po (body on VSS).
*
* Hand calculation (first cut, before the ring is measured)
*   N = 16, reference 50 to 62.5 MHz, Kvco = 250 MHz/V assumed at 1 GHz,
*   Icp = 50 uA (pump code 1); the logic picks the code per band so that
*   Icp x Kvco stays within 2:1 (code 2 where Kvco is under about 180 MHz/V,
*   code 0 where it is over about 360 MHz/V).
*   Open loop  T(s) = Icp Kvco Z(s) / (N s), Z = VCTRL / Icp, Kvco in Hz/V.
*   Values: R1 = 12.5 k, C1 = 50.9 pF, C2 = 0.895 pF, R3 = 10 k, C3 = 0.27 pF + 30 fF wire.
*   Zero     fz  = 1 / (2 pi R1 C1)                      = 250 kHz
*   Pole     fp2 = 1 / (2 pi R1 C1 C2 / (C1 + C2))        = 14.5 MHz
*   Pole     fp3 = 1 / (2 pi R3 C3)                      = 53 MHz
*   Crossover, well above fz:  wc = Icp Kvco R1 C1 / (N (C1 + C2)) / sqrt(1 + (wc/wp2)^2)
*            = 50u x 250M x 12.5k x 0.983 / 16 / 1.006 = 9.55 Mrad/s, fc = 1.52 MHz
*   Phase margin = atan(fc/fz) - atan(fc/fp2) - atan(fc/fp3) - pi fc / fref
*            = 80.7 - 6.0 - 1.6 - 5.5 (sampling lag at 50 MHz) = 67.6 degrees
*   Closed-loop -3 dB bandwidth about 1.6 fc = 2.4 MHz, peaking about 1.1 dB.
*   Over Icp x Kvco from 0.7 to 1.4 times nominal (Kvco 175 to 350 MHz/V at code 1):
*   fc 1.08 to 2.10 MHz, bandwidth 1.6 to 3.65 MHz, phase margin 62.5 to 66 degrees,
*   peaking 0.9 to 1.4 dB (same transfer function evaluated numerically, PFD lag as a
*   half-period delay). At 0.6 times nominal the bandwidth falls to 1.36 MHz: that band
*   takes the next pump code up.
*   Icp x R1 is a resistor ratio (the pump's reference is a voltage across
*   res_high_po), so the resistor corner moves only the capacitors' share.
*
* Ports: VCP VCTRL VSS
.subckt lf VCP VCTRL VSS
xr1 VCP N1 VSS sky130_fd_pr__res_high_po_1p41 l=53.1 $ R1 = 12.5 k: sets the stabilising zero with C1; 1.41 um wide for low 1/f noise and matching
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 $ C1 = 28 x 1.82 pF = 50.9 pF: zero at 250 kHz, a 6:1 spread from crossover for 65 degrees
xc2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ C2 = 0.895 pF = C1/57: pole at 14.5 MHz, smooths the pump's pulses, costs 6 degrees
xr3 VCP VCTRL VSS sky130_fd_pr__res_high_po_0p69 l=20.1 $ R3 = 10 k: third pole with C3 at 53 MHz, near the reference, costs 1.6 degrees
xc3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ C3 = 0.27 pF, 0.30 pF with the wire load: a third of C2, so R3-C3 loads the main filter little
* wire load
cw VCTRL VSS 30f
.ends lf
