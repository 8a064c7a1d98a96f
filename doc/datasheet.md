# sicring datasheet (draft)

sicring is a clock multiplier for the transmit side of a four-lane serial link on SKY130. It
multiplies a 50 to 62.5 MHz CMOS reference by 16 and delivers a 0.8 to 1.0 GHz differential
CML clock to four half-rate 2:1 serializers (1.6 to 2.0 Gb/s), from a 1.8 V +-5 % supply
between -40 and 125 C. It is an integer-N charge-pump PLL built around a three-stage CML ring
oscillator whose 4-bit band bank is set by a binary band search in the control logic.

This draft holds the design description of each block. The user guide (ports, registers,
operating modes, start-up sequence) and the results table generated from a sign-off run are
still to be written; until then the README's results table is the record of measured figures.

## Loop

The phase-frequency detector compares the buffered reference with the divided ring clock and
drives a steered charge pump. The pump feeds a third-order passive filter whose output,
VCTRL, tunes the ring through a degenerated level-control stage. A CML divide-by-16 closes
the loop, and a two-stage CML buffer drives the four lanes. Every gain in the loop is
positive: UP raises VCTRL, VCTRL raises the frequency, and a higher band code raises the
frequency.

VCTRL works between 0.40 and 1.00 V at every corner. VMID (0.70 V +-30 mV, from the bias
block) is its middle, and the band search holds VCTRL there. The loop bandwidth is set near
2.5 MHz, the geometric centre of the 1.5 to 4.5 MHz window, by a pump code that the logic
takes from a table indexed by the band found.

## Charge pump

The pump keeps a PMOS source and an NMOS sink running at all times and steers each through
its cascode either to VCP or to a dump node. A follower holds the dump node at V(VCP), so
the switched nodes never jump and share no charge with the filter. HOLD steers both currents
away and ties VCP to VMID through a two-stage buffer that runs only while HOLD is high; a
one-stage follower left VCTRL 10 to 90 mV off VMID against the current of R1 and C1.

The pump current is 5 uA x (4 + code) for the four code bits P3..P0, 20 to 95 uA, so that
adjacent codes are at most 1.25:1 apart. The 25 uA reference IREF is a copy of the bias
block's VMID/R3 current, a voltage across res_high_po, so the pump current times the
filter's R1 (the same material) is a resistor ratio and the loop gain does not follow the
sheet resistance. Both reference branches are low-voltage cascodes whose cascode gate sits
one resistor drop (0.2 V) above the diode, so every mirror device works at the same drain
voltage as its reference, and the sink keeps its current down to VCP = 0.40 V. The PMOS
mirrors are low-Vt devices because a standard PMOS needs 1.3 V of gate drive at ss and
-40 C, which at 1.71 V leaves no room for the reference's NMOS cascode. An idle leg has both
its cascode and its mirror gate parked at the rail, because a low-Vt leg left at its mirror
bias leaks several uA at ff and 125 C.

## Loop filter

Series R1-C1 and C2 run from VCP to VSS, R3 from VCP to VCTRL and C3 from VCTRL to VSS, on
cap_mim_m3_1 and res_high_po.

| element | value | sets |
|---|---|---|
| R1 | 12.5 k | zero with C1 at 250 kHz |
| C1 | 50.9 pF | zero |
| C2 | 0.895 pF (C1/57) | second pole at 14.5 MHz |
| R3 | 10 k | third pole with C3 at 53 MHz |
| C3 | 0.27 pF, plus 30 fF of wire | third pole |

With N = 16, the open loop is T(s) = Icp Kvco Z(s) / (N s), Z = VCTRL/Icp. The crossover
lies well above the zero, at about wc = Icp Kvco R1 C1 / (N (C1 + C2)); the phase margin is
atan(fc/fz) - atan(fc/fp2) - atan(fc/fp3) - pi fc/fref, where the last term is the PFD's
sampling lag. The bandwidth window of 1.5 to 4.5 MHz corresponds to Icp x Kvco of about
8,400 to 20,600 uA MHz/V for these values. Because Icp x R1 is a resistor ratio, the
resistor corner moves only the capacitors' share of the loop gain.

## Divider

A CML input buffer takes the ring's outputs, four current-scaled CML divide-by-2 stages
(master-slave latches, the first fastest and largest) follow, and a CML-to-CMOS converter
with a reset gate makes DIV a CMOS clock at the ring frequency over 16. Every tail is a copy
of the 50 uA IB diode. The latch loads are res_high_po sized for about 0.56 V of swing at tt
(0.48 V at ff, 125 C): a smaller swing leaves the off clock device conducting at ff and
125 C, and the stage stops dividing. The input buffer has two gain stages, the second with a
cross-coupled pair for hysteresis, because a slow ring edge at low frequency otherwise left
both latches of the first stage transparent together. RSTB low forces every latch low and
holds DIV low.

## Phase-frequency detector

Two kit D flip-flops with asynchronous reset, clocked by REF and DIV, and a NAND of the
buffered outputs that resets both. The reset loop (output inverter and driver, NAND, the
flip-flops' reset-to-Q) keeps both outputs high for about 310 ps at tt after the later
edge, so a zero phase error still gives equal, full UP and DN pulses (no dead zone). The
same delay keeps the characteristic straight near zero: a faster reset found the flip-flop
still settling and bent the slope to 1.2 within 100 ps of zero. UP/UPB and DN/DNB are
complementary CMOS pairs; the complement of each passes a minimum pass gate that stands in
for the true path's inverter delay, so both edges of a pair meet within a few ps.

## Output buffer

Two resistor-loaded NMOS differential stages. The first squares up the ring's CML (0.3 to
0.6 V single-ended below VDD), the second drives four 40 fF serializer inputs and 100 fF of
wire per side with 0.6 V of swing. Resistor loads keep the half-circuits symmetric, so the
differential crossing, and with it the duty cycle, depends on matching alone; every matched
device is one multi-finger device so that its whole area sets its mismatch. The tails are
10 and 40 copies of the 50 uA IB diode (0.5 and 2.0 mA).
