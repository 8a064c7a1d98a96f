# sicring datasheet

sicring is a clock multiplier for the transmit side of a four-lane serial link on SKY130. It
multiplies a 50 to 62.5 MHz CMOS reference by 16 and delivers a 0.8 to 1.0 GHz differential
CML clock to four half-rate 2:1 serializers (1.6 to 2.0 Gb/s), from a 1.8 V +-5 % supply
between -40 and 125 C. It is an integer-N charge-pump PLL built around a three-stage CML ring
oscillator whose 4-bit band bank is set by a binary band search in the control logic. The IP
consists of two parts: the analog macro `sicring` (hand-written SPICE in `ip/`) and the control
logic `sicring_ctrl` (SystemVerilog in `rtl/`), which runs on the reference clock.

## Pins

The control logic drives the macro's control pins and takes the divided clock back from it.
These nets stay inside the IP, and nothing else may drive or load them. You connect the
supply, the reference, the reset, the register port, the status outputs and the output clock.

| pin | part | direction | connection | meaning |
|---|---|---|---|---|
| `VDD` | macro | supply | you | 1.8 V +-5 % |
| `VSS` | macro | supply | you | ground |
| `REF` | macro | in | you, on the same net as `clk_ref` | CMOS reference clock, 50 to 62.5 MHz |
| `CLKP`, `CLKN` | macro | out | you, to the four lanes | differential CML clock, 16 times the reference |
| `VCTRL` | macro | out | leave unconnected | the loop filter's control voltage, brought out for observation only |
| `PDB` | macro | in | inside, from `pdb` | power-down, active low |
| `DIV_RSTB` | macro | in | inside, from `div_rstb` | divider reset, active low |
| `HOLD` | macro | in | inside, from `hold` | pump off and VCTRL tied to VMID |
| `B3` to `B0` | macro | in | inside, from `band[3:0]` | band code, `B0` the least significant bit |
| `P3` to `P0` | macro | in | inside, from `pump[3:0]` | pump code, `P0` the least significant bit |
| `DIV` | macro | out | inside, to `clk_div` | CMOS divided clock, the ring frequency over 16 |
| `clk_ref` | logic | in | you, on the same net as `REF` | reference clock |
| `rst_n` | logic | in | you | asynchronous reset, released synchronously |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]` | logic | in | you | register write port, synchronous to `clk_ref` |
| `reg_rdata[7:0]` | logic | out | you | register read data, registered: it shows the address presented one `clk_ref` edge earlier |
| `locked`, `lol` | logic | out | you | lock and loss of lock; each is a `clk_ref` register gated by the watchdog's `clk_div` register (reference loss), so it is asynchronous to `clk_ref`: take it through a two-flip-flop synchroniser in your own clock domain |
| `clk_div` | logic | in | inside, from `DIV` | divided clock, its own clock domain |
| `band[3:0]`, `pump[3:0]` | logic | out | inside, to `B3` to `B0` and `P3` to `P0` | band code and pump code |
| `hold`, `pdb`, `div_rstb` | logic | out | inside, to `HOLD`, `PDB` and `DIV_RSTB` | HOLD, power-down and divider reset |

## Registers

The registers are written and read through the register port on `clk_ref`. An address that
is not listed reads 0, and a write to it is ignored.

| address | register | bits | access | reset |
|---|---|---|---|---|
| 0x0 | band override | [7] enable, [3:0] band code. Setting enable, or writing a new code while it is set, closes the loop on that code at once, in any state, without a search. Clearing enable leaves the band to the next search. | R/W | 0x00 |
| 0x1 | pump override | [7] enable, [3:0] pump code, taking effect one cycle later | R/W | 0x00 |
| 0x2 | status | [7] locked, [6] lol, [5] search done, [4] cal_fail, [3:0] band found | RO | 0x00 |
| 0x3 to 0xF | none | read 0, writes are ignored | | |

## Operating modes

**Power-down.** To power the IP down, hold `rst_n` low. The logic then holds PDB low and
every gate of the bias block is parked off, so the output clock stops. PDB does not switch the
VCO bias's 300 kohm feed from VDD (`xrsupply` in `vcobias`), so the macro still draws that
feed's current (VDD less one diode drop, over 300 kohm), plus leakage, which grows when hot.

**Start-up and calibration.** When you release `rst_n`, the logic raises PDB and waits 64
reference cycles for the bias and the ring to start. It then runs the band search with HOLD
high, so that VCTRL sits at VMID while each trial band is counted against the reference.
The divider is aligned, HOLD falls between two reference edges and the loop closes on the
band found. The pump code follows that band through the table that the logic carries.

**Locked.** `locked` rises once the divided clock has stayed within one edge of the
reference for 256 reference cycles. `locked` is only ever the verdict of this slip
detector. The band stays fixed while the loop tracks, and the status register shows the
band found.

**Loss of lock and recalibration.** A slip of two or more edges since lock raises `lol` and
starts the search again. A second loss on the same band steps the band one code in the
direction of the count. If `locked` has not risen 2,048 cycles after the loop closes, the
search runs again. After the third such failure `cal_fail` is set and the search is retried
every 65,536 cycles until the loop locks. `cal_fail` clears when `locked` rises.

**Reference loss.** If eight divided cycles pass without a reference edge, a watchdog in the
divided clock's domain drops `locked`, raises `lol` and raises HOLD. As HOLD rises, the
HOLD buffer's output, which floats toward VDD while HOLD is low, first pulls VCTRL up, so for
a moment the ring runs above its band. VCTRL then settles at VMID, and the ring keeps running
near the frequency of its band, so the lanes keep a clock, unlocked. When the reference
returns, the band search runs again, or the loop closes on the override band if the override
is enabled.

**Band and pump overrides.** With the band override enabled the search is skipped and the
loop closes on the code that you write. With the pump override enabled the pump code is the
one you write, in place of the table's. Use the overrides for characterisation. In normal
operation both stay disabled.

## Start-up sequence

| step | reference cycles |
|---|---|
| reset synchroniser, then PDB high | 2 |
| start-up: HOLD high, band 0, divider released after 48 | 64 |
| band search | 5 x 75 = 375 (4 x 75 when band 15 counts under 64) |
| divider alignment before the close; HOLD falls half a cycle after it | 5 |
| lock detect: synchroniser hold-off, then 256 cycles within one edge | 258 |

From reset release the loop is locked after about 704 reference cycles when the loop settles
within the detector's window: 14.1 us at 50 MHz and 11.3 us at 62.5 MHz (the model bench's lock_us, 14.08 us, at every model point in `signoff sim` at ss on
69f305e and at tt and ff on 917b848).

## Integration notes

- Supply the macro from a clean 1.8 V +-5 % rail. The ring's frequency moves with the supply
  at a fixed band and VCTRL, and the loop corrects only what lies inside its bandwidth.
- Drive `REF` and `clk_ref` from the same CMOS net, between 50 and 62.5 MHz. The benches feed
  `REF` through a kit clock buffer from a source with 100 ps edges, and the results hold for a
  reference driven that way.
- Load `CLKP` and `CLKN` with the four lanes' serializer inputs, 40 fF a side each, and at most
  100 fF of wire per side. The output buffer's swing and duty cycle are measured at that load.
- Leave `VCTRL` unconnected. It is the loop filter's output, and any capacitance, leakage or
  probe on it moves the loop's bandwidth and couples noise into the ring.
- Keep the nets between the logic and the macro (`DIV`, `HOLD`, `PDB`, `DIV_RSTB`, the band
  and pump codes) short and free of other loads, because `DIV` also clocks the phase detector
  and the codes switch the ring's bank and the pump's legs directly.
- Keep `rst_n` low until the supply and the reference are stable.

## Results

Each row of the specification is listed with its worst value over the corners, temperatures,
supplies and mismatch samples of the run named below. The tag says where the figure comes
from: the sampled loop model (model), a bench that simulates the drawn VCO's extraction with
the other blocks as schematics (extracted), the routed logic (routed), or schematics and RTL
alone (schematic). A row marked stretch gates nothing. The rows that are not met yet stand in
`signoff/pending` with their reasons. The drawn VCO's DRC, LVS and the part of 0.8 to 1.0 GHz that
its extracted bands leave uncovered are judged by its own configuration, `signoff/vco.toml`, and
are not in this table.

<!-- results generated by doc/results.py (make datasheet) from the clean-clone .ci/run of f0a42a6 (exit 0) -->

| row | what it is | limit | worst | where | state | tag |
|---|---|---|---|---|---|---|
| range_low | Lowest frequency, band 0 at the low edge of the control window | at most 800 MHz | 776.28 MHz | ff, 125 C, 1.89 V | met | extracted |
| range_high | Highest frequency, band 15 at the high edge of the control window | at least 1000 MHz | 1021.4 MHz | ss, 125 C, 1.71 V | met | extracted |
| band_overlap | Least overlap of adjacent bands, as a share of the lower band's span | at least 0 % | 78.493 % | ff, 125 C, 1.89 V | met | extracted |
| search_reach | Least reach from VMID inside the window, less half the step to the next band, one count, and the band's drift at fixed band and control voltage over -40 to 125 C and 1.71 to 1.89 V | at least 0 % | -6.85 % | ff, 125 C, 1.71 V | missed at 3 of 12 points | extracted |
| divider_follows | Band and control points, rails included, where the divider misses the ring | at most 0 points | 0 points | tt, -40 C, 1.71 V | met | extracted |
| bandwidth_min | Closed-loop -3 dB bandwidth, least over references and bands | at least 1.5 MHz | 1.6935 MHz | ff, 125 C | met | model |
| bandwidth_max | Closed-loop -3 dB bandwidth, greatest over references and bands | at most 4.5 MHz | 4.2996 MHz | ff, -40 C | met | model |
| peaking | Closed-loop jitter-transfer peaking | at most 3 dB | 2.3526 dB | ff, 125 C | met | model |
| jitter | Integrated random jitter, 10 kHz to 100 MHz, from device noise | at most 12 ps | 76.21 ps | ss, -40 C | missed at 6 of 6 points | model |
| jitter_stretch | Integrated random jitter, stretch | at most 9 ps | 76.21 ps | ss, -40 C | missed at 6 of 6 points (stretch, gates nothing) | model |
| lock | Lock after reset release, band search included | at most 20 us | 14.08 us | tt, -40 C | met | model |
| tran_lock | Transistor loop locks from a preset band and phase error, at every corner | at most 20 us | 1.6558 us | ss | met | extracted |
| tran_lock_typical | Transistor loop locks from a preset band and phase error, typical corner | at most 20 us | 0.2318 us | tt | met | extracted |
| spur | Reference spur from control-line ripple (about 20 ps peak-to-peak) | at most -30 dBc | -64.756 dBc | ff | met | extracted |
| power | Supply power, locked at 1.0 GHz | at most 25 mW | 13.263 mW | tt | met | extracted |
| power_stretch | Supply power, stretch | at most 15 mW | 13.263 mW | tt | met (stretch, gates nothing) | extracted |
| model_agreement | Phase-step response, model against transistors, largest difference | at most 20 % | 4.881 % | ff | met | extracted |
| duty | Output duty cycle under mismatch, untrimmed | 47 to 53 % | 48.801 % | ff, sample 5 | met | extracted |
| ring_phase_noise | Free-running ring phase noise at 1 MHz offset, from .noise and the ISF | none, printed only | -73.75 to -73.03 dBc/Hz | 3 points | printed | extracted |
| sizing_estimate | Closed-form tuning-range estimate against the bench | none, printed only | 114.77 to 177.24 % | 3 points | printed | extracted |
| logic_failures | cocotb tests of the logic against the loop model that fail | at most 0 tests | 0 tests | tt | met | schematic |
| logic_reset | Outputs of the logic that are unknown (X or Z) after reset, in the Icarus reset test | at most 0 outputs | 0 outputs | tt | met | schematic |
| logic_setup | Worst setup slack of the routed logic, slow corner, 5 % derate | at least 0 ns | 0.9 ns | tt | met | routed |
| logic_hold | Worst hold slack of the routed logic, fast corner, 5 % derate | at least 0 ns | 0.15 ns | tt | met | routed |
| logic_drc | Routing and DRC violations of the routed logic | at most 0 violations | 0 violations | tt | met | routed |
| logic_lvs | LVS mismatches of the routed logic (Magic and Netgen) | at most 0 errors | 0 errors | tt | met | routed |
| settle | The ring's frequency error when a count window opens, in % of one count, worst over the search's largest band switches (8 to 4, 8 to 12) and its first window after PDB | at most 25 % | 16.66 % | ss, -40 C | met | model |
| bandwidth_typical | Least loop bandwidth over the bands in use, both references, at 27 C and 1.8 V | at least 1.5 MHz | 2.8541 MHz | tt | met | model |
| vctrl_slope | VCTRL's slope over the settling run's last microsecond, in size | at most 4 mV/us | 0.3057 mV/us | ss | met | extracted |
| slips | Cycle slips of the settling run after HOLD falls | at most 0 cycles | 0 cycles | tt | met | extracted |
| tran_count | DIV edges missing or extra against REF's over ten cycles on transistors alone, started in lock, REF leading and lagging | at most 0 edges | 0 edges | tt | met | extracted |
| tran_sign | Transistor runs started in lock whose phase error did not shrink, or whose C1 moved the wrong way | at most 0 runs | 0 runs | tt | met | extracted |
| zero_charge | Charge on the filter in one reference cycle at zero phase error, largest in size over the table's codes at 0.40, 0.70 and 1.00 V | at most 2.5 fC | 2.011 fC | ff, 125 C | met | schematic |
| up_down | Mismatch of the pulsed up and down currents into the filter, largest over the table's codes at 0.40, 0.70 and 1.00 V | at most 5 % | 4.403 % | ff, 125 C | met | schematic |
| bias_settle | IBVCO within 1 % of its final value after PDB rises, before the band search's first count (64 cycles at 50 MHz) | at most 1.28 us | 0.67037 us | ss, -40 C, 1.71 V | met | schematic |
| vmid | VMID, the middle of the control window, 0.70 V +-30 mV | 0.67 to 0.73 V | 0.68314 V | ff, 125 C, 1.71 V | met | schematic |
| vmid_start | VMID's distance from its own settled value 1.15 us after PDB rises, when the first count window opens at 62.5 MHz, with the pump's HOLD buffer, the VCO bias cell and the level control on it | at most 5 mV | 2.7193 mV | ss, -40 C, 1.71 V | met | schematic |

## Area

The undrawn blocks are estimates, not layout. Each is 22 times the W x L of its transistors and
resistor bodies, plus 1.3 times its MIM capacitors' plates, plus the size of any kit standard
cell. The factor for devices is what the drawn VCO came to, with a guard ring around every
device (38217 um2 in the clean-clone `.ci/run` of 5fe35ac, against 1723 um2 of W x L), so a
denser drawing would come out smaller.

| block | area (um2) | from |
|---|---|---|
| vco | 38217 | drawn, vco.area_um2 of this run |
| sicring_ctrl | | routed; this run gives no area figure of the flow bench |
| vcobias | 79220 | estimate from the schematic |
| div16 | 5435 | estimate from the schematic |
| pfd | 99 | estimate from the schematic |
| cp | 37220 | estimate from the schematic |
| lf | 23121 | estimate from the schematic |
| buf | 3705 | estimate from the schematic |
| bias | 57866 | estimate from the schematic |
| undrawn blocks together | 206666 | estimate from the schematics |

## Power

The power row is measured on the analog blocks alone, in the loop bench's transistor run
started in lock at 1.0 GHz. The control logic's power comes from the flow bench's power report
of the routed netlist at the typical Liberty corner, with OpenROAD's default switching
activity. The whole IP draws their sum.

| part | power (mW) | from |
|---|---|---|
| analog blocks | 13.263 | power row, loop bench, tt |
| control logic | 1.580 | flow bench, power_mw |
| whole IP | 14.843 | sum |

<!-- end of the generated results -->

## Plots

- Tuning curves at tt's five points (`doc/plots/tuning_tt.png`), made by
  `make bench BLOCK=ring CORNER=tt` on a clean clone of 54c6558, the second cut with the first
  pump.
- The settling run's lock beside the model's (`doc/plots/lock_tt.png`), made by `make loop` on a
  fresh clone of a4e72d8 with an empty HOME.
- The closed-loop phase noise by source at tt, 125 C and -40 C, labelled with the model's share
  figures (`doc/plots/phase_noise_tt_temp_125.png` and `doc/plots/phase_noise_tt_temp_-40.png`),
  which the model bench wrote in the clean-clone `.ci/run` of 5fe35ac.
- The drawn VCO (`doc/plots/vco_layout.png`), made by `make layout` from the built GDS of 73881ea.

![Tuning curves at tt](plots/tuning_tt.png)

![Lock at tt, settling run and model](plots/lock_tt.png)

![Phase noise by source, tt, 125 C](plots/phase_noise_tt_temp_125.png)

![Phase noise by source, tt, -40 C](plots/phase_noise_tt_temp_-40.png)

![The drawn VCO](plots/vco_layout.png)

## Design

This part describes each block and the reasons for its sizing.

### Loop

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

### Oscillator

The VCO is a three-stage CML ring of one delay cell written once and placed three times. Each
side of a cell is loaded by three kinds of PMOS in parallel. The band bank sets the band:
12 low-Vt units stay on and 15 more are switched in binary groups between VBP and VDD. The
triode pair tunes within the band from VTRI, and a small regular-Vt diode clamps the swing
only if it runs away. The tail grows with the band in the same binary groups, so the swing
holds at 0.24 to 0.28 V differential in every band (ring bench in the sign-off run that the
sicring README's Results section names: 0.237 V at least, at ss, -40 C, 1.71 V, against the
plan's 0.25 V).

The VCO is two cells joined in the top level. `vco` is the part that is drawn: the three
delay cells, the band switches, the level control and the triode servo. `vcobias` holds the
references and the bank servo, and drives the VCO's bank gate line VBP, its tail unit line
NTAIL and the two reference lines PBG (VMID over a resistor) and PCG (constant-gm), with the
servos' bias NBG.

PBG is the output of an amplifier that holds VMID across a 35 kohm res_high_po resistor. At
PDB's rise it starts at about 1.1 V and must fall onto the gates of all its copies (the tail
line, the replica mixes, the servos' tails and the level control's tails) before the band
search's first count; the amplifier's 20 uA tail does that within the window at every corner,
where 10 uA left PBG 86 mV short and the ring 7 % slow at ss, -40 C
(notes/settle-start-hold-path.md).

The bank's conductance is set by a servo rather than by a fixed gate voltage. Two replicas
of two bank units share VBP. Their currents differ by a known amount and an amplifier holds
their drains 0.30 V apart, so the units' chord conductance is a current over a voltage. The
currents are mixed from two lines in `vcobias`: VMID over a res_high_po resistor, and a
copy of the constant-gm IB, which rises about 1.9 times from -40 to 125 C. At a fixed
replica conductance the schematic's ring runs about 25 % faster cold than hot, so the
conductance must rise with temperature. The drawn ring slows less when hot, because its
wiring capacitance does not change with temperature, so 45 % of the larger replica current
and of each tail unit comes from IB (55 % before the ring was drawn). A 300 kohm res_xhigh_po feed from VDD into the smaller replica
current cancels most of the ring's rise with the supply. The triode pair is servoed the same
way: one triode device, carrying a multiple of the level control's output current, is held
at the voltage that eight bank units reach at a tail unit's share of current.

The level control is a degenerated low-Vt PMOS pair (40/0.5 um, 35 kohm between the sources)
that compares VCTRL with VMID. Its output current sets the triode replica's current and a
tuning share of the tail, so the ring speeds up as VCTRL rises over 0.40 to 1.00 V. The
output mirror is short (1 um) and the triode servo has its own fast copy of the servo
amplifier (40 uA, short pair and mirror, 7 x 7 um on VTRI), because VCTRL reaches the ring
through them: with 4 um mirrors and the bank servo's amplifier the frequency took 50 ns to
follow a VCTRL step, which cost 25 to 45 degrees at the loop's crossover
(notes/vco-tuning-path.md). A higher
band code B3..B0 also raises the frequency. OUTP and OUTN are the third cell's outputs, which
drive the divider and the output buffer.

On the extraction band 0 starts at 546.8 to 776.2 MHz and band 15 reaches 1021.4 to 1421.3 MHz
at the window edges over the twelve corner, temperature and supply points. The largest drift
at fixed band and VCTRL that the search must allow for is 2.6 to 11.6 % over those points
(`drift_max_pct`), and the gain is 229 to 496 MHz/V (ring bench, clean-clone `.ci/run` of
5fe35ac). The gain falls hot to about half its
cold value, because the level control's output current is fixed by its resistor while the
bank's conductance rises with temperature, so the reach from VMID is least at ff, 125 C,
1.71 V (notes/vco-second-cut.md).

#### Layout

The VCO core (`vco`) is drawn by `layout/vco.tcl` from Magic's sky130 device generators, each
device in its own guard ring. The delay cell is drawn once and placed three times, its input
pair in common centroid. The ring's six tracks run on metal4 over the cells 3.6 um apart,
and every port is labelled on metal3 in the top cell. `make layout` writes
`build/vco/vco.gds` and the picture `doc/plots/vco_layout.png`; `make extract` runs
`signoff extract` and joins each set of fingers into one finger multiplied by their count,
which every bench simulates. The block is 38217 um2 (`vco.area_um2`, clean-clone `.ci/run` of
5fe35ac), DRC clean in the kit's KLayout deck and Magic's full rules and LVS matched. The level
control's degeneration resistor is drawn as the schematic writes it, ten segments of 5.98 um
whose sum with each segment's heads is the designed 33.43 kohm at tt (33.42 kohm extracted,
`benches/rdeg_op.py`).

Each ring node carries 65 to 77 fF of wiring. The drawn ring runs at 0.78 of the bare
schematic at the band nearest 1 GHz and VMID, and at 0.98 to 1.07 of the schematic with its
former 75 fF wire-load estimate (ring bench, `extracted_ratio` and `extracted_ratio_prelayout`,
the same run). On the extraction band 0 starts at 560.7 to 782.8 MHz and band 15 reaches
1014.1 to 1408.3 MHz at the window edges over the twelve points, so 0.8 to 1.0 GHz stays
covered. Note that the kit scales a corner's threshold shift by an instance's width, so a
device written as whole width and nf fingers runs faster at ss than its drawn fingers; the
joined extraction keeps each finger's width for that reason
(notes/vco-extraction-run-time.md).

### Bias

The bias block has a constant-gm core (a beta multiplier with NMOS 1:4 and a res_high_po
source resistor) at 20 uA a branch, with a start-up circuit. PMOS mirror outputs source 50 uA
each into IBDIV and IBBUF, and into IBVCO through an RC filter whose corner lies at 41 to
60 kHz over corners and -40 to 125 C (an AC run of the bias block, deck not kept), which
keeps the mirror's flicker off the ring's tails.

VMID comes from a current-mode bandgap: a PNP base-emitter voltage over R2 plus the difference
of two base-emitter voltages over R1, summed as currents and forced equal by an amplifier.
That current runs through R3, so VMID (0.70 V) is a resistor ratio times a bandgap sum and
holds over process, temperature and supply, where a divider of VDD would move 35 mV with the
supply. IBCP (25 uA) is 4.55 copies of the same branch current, which is VMID over R3, a
voltage across res_high_po. The pump current times the filter's R1, of the same material, is
then a resistor ratio.

With PDB low every gate of the bias block is parked off, and only the VCO bias's supply feed
and leakage draw current. PDB rising starts both loops, and a timer of about 0.6 us (0.44 to
0.81 us over corners, notes/bias-fast-start.md) shorts the IBVCO filter's resistor so that
IBVCO settles within 1 % well before the band search counts at 1.28 us. The switch then opens and the filter keeps its
slow corner.

The bandgap's start-up pulls its mirror gates down until a sense node, one more unit into a
copy of R3 with no capacitor, turns it off. The sense node follows the current within a few
nanoseconds, where VMID lagged it by 0.3 us and let the kick run the mirrors to several times
their current. From PDB's rise until a second timer runs out, 1.7 to 3.3 us later, four more units
into four copies of R3 drive VMID through a switch, so VMID follows the current within about
60 ns. With its loads in the chip (the pump's HOLD buffer, `vcobias` and the level control),
VMID is within 3 mV of its settled value when the first count window opens, 1.15 us after PDB,
at every corner and both temperature ends (see the note on the VMID start-up overshoot).

### Charge pump

The pump's legs, 5 uA units, four always on and 1, 2, 4 and 8 switched by the code, share
one drain node a side (SINK and SOURCE). Two identical cascodes hang from each node, one to VCP
and one to the opposite rail, and UP and DN steer the current by switching their gates between
the rail and a buffered bias line. Whichever cascode is on holds the node one Vgs under its
gate, so the node carries the same charge in both states and no switched node touches VCP
(notes/cp-second-attempt.md). Each cascode to a rail ends on a follower node of its own, one
Vgs from that rail, rather than on the rail itself, so its drain sits near its partner's and
SINK and SOURCE move 10.4 to 16.1 mV between rest and a pulse, within 20 mV (pump bench,
clean-clone `.ci/run` of 5fe35ac, notes/cp-steered-step-nodesets.md). HOLD steers both sides away and ties VCP to VMID through a
two-stage buffer that runs only while HOLD is high; a one-stage follower left VCTRL 10 to 90 mV
off VMID against the current of R1 and C1 (notes/cp-hold-buffer.md). The buffer reaches VCP
through two switches in series, and only the node between them is parked on VMID while HOLD is
low, so the buffer's turn-off cannot draw on VMID (notes/cp-hold-release-vmid.md).

The pump current is 5 uA x (4 + code) for the four code bits P3..P0, 20 to 95 uA, so that
adjacent codes are at most 1.25:1 apart. The 25 uA reference IREF is a copy of the bias
block's VMID/R3 current, a voltage across res_high_po, so the pump current times the
filter's R1 (the same material) is a resistor ratio and the loop gain does not follow the
sheet resistance. Both reference branches are low-voltage cascodes whose cascode gate sits
one resistor drop (0.2 V) above the diode, so every mirror device works at the same drain
voltage as its reference, and the sink keeps its current down to VCP = 0.40 V. The PMOS
mirrors are low-Vt devices because a standard PMOS needs 1.3 V of gate drive at ss and
-40 C, which at 1.71 V leaves no room for the reference's NMOS cascode
(notes/cp-ss-cold-headroom.md). An idle leg has both
its cascode and its mirror gate parked at the rail, because a low-Vt leg left at its mirror
bias leaks several uA at ff and 125 C (notes/cp-idle-leg-leakage.md).

### Loop filter

Series R1-C1 and C2 run from VCP to VSS, R3 from VCP to VCTRL and C3 from VCTRL to VSS, on
cap_mim_m3_1 and res_high_po.

| element | value | sets |
|---|---|---|
| R1 | 12.5 k | zero with C1 at 400 kHz |
| C1 | 32 pF | zero |
| C2 | 0.56 pF (C1/57) | second pole at 23 MHz |
| R3 | 10 k | third pole with C3 at 53 MHz |
| C3 | 0.27 pF, plus 30 fF of wire | third pole |

With N = 16, the open loop is T(s) = Icp Kvco Z(s) / (N s), Z = VCTRL/Icp. The crossover
lies well above the zero, at about wc = Icp Kvco R1 C1 / (N (C1 + C2)); the phase margin is
atan(fc/fz) - atan(fc/fp2) - atan(fc/fp3) - pi fc/fref, where the last term is the PFD's
sampling lag. The bandwidth window of 1.5 to 4.5 MHz corresponds to Icp x Kvco of about
8,300 to 24,500 uA MHz/V for these values, with 64 to 68 degrees of phase margin and at most
1.9 dB of peaking in the sampled loop of an instant ring (model/pumptable.py's gain curves,
notes/lf-slow-phase-tail.md). The ring's own control path lags by a few nanoseconds (see
Loop model), which takes a few degrees of that margin: 58.6 to 64.9 degrees with it (model
bench, clean-clone `.ci/run` of 5fe35ac). The zero sits at 400 kHz, not lower, because the phase error's tail after a frequency step decays with R1 C1: with a 250 kHz zero the loop
took 4 to 4.5 us to settle to a drift of 10 ps/us, with 400 kHz it takes 3 us (time-domain
loop model, notes/lf-slow-phase-tail.md). Because Icp x R1 is a resistor ratio, the
resistor corner moves only the capacitors' share of the loop gain.

### Divider

A CML input buffer takes the ring's outputs, four current-scaled CML divide-by-2 stages
(master-slave latches, the first fastest and largest) follow, and a CML-to-CMOS converter
with a reset gate makes DIV a CMOS clock at the ring frequency over 16. Every tail is a copy
of the 50 uA IB diode. The latch loads are res_high_po sized for about 0.56 V of swing at tt
(0.48 V at ff, 125 C; notes/div16-hot-fast-corner.md): a smaller swing leaves the off clock device conducting at ff and
125 C, and the stage stops dividing. The input buffer has two gain stages, the second with a
cross-coupled pair for hysteresis, because a slow ring edge at low frequency otherwise left
both latches of the first stage transparent together. RSTB low forces every latch low and
holds DIV low.

### Phase-frequency detector

Two kit D flip-flops with asynchronous reset, clocked by REF and DIV, and an AND-OR-invert
gate that resets both when both buffered outputs are high and all through HOLD. The reset
loop (output inverter and driver, the reset gate, the flip-flops' reset-to-Q) keeps both
outputs high for 247 to 461 ps over the seven model points (320 to 347 ps at tt), after the
later edge (model bench, clean-clone `.ci/run` of 5fe35ac), so a zero
phase error still gives equal, full UP and DN pulses (no dead zone). The
same delay keeps the characteristic straight near zero: a faster reset found the flip-flop
still settling and bent the slope to 1.2 within 100 ps of zero (notes/pfd-gain-near-zero.md). UP/UPB and DN/DNB are
complementary CMOS pairs; the complement of each passes a minimum pass gate that stands in
for the true path's inverter delay, so both edges of a pair meet within a few ps.

HOLD keeps both flip-flops cleared, so the detector holds no state from the band search or
the divider's restart when the loop closes. HOLD must therefore fall between reference
edges. The control logic releases it on a falling edge of REF, and the next REF edge and its
DIV edge are the first pair the detector compares. An edge that arrived just before the
close would otherwise be paired with the wrong partner, and the loop would start almost a
whole period off with the wrong sign.

### Output buffer

Two resistor-loaded NMOS differential stages. The first squares up the ring's CML (0.3 to
0.6 V single-ended below VDD), the second drives four 40 fF serializer inputs and 100 fF of
wire per side. Its tails take IBBUF from the bias block's bandgap, 9.1 units of VMID over R3
(50 uA at tt), so the tail currents follow the res_high_po loads and the swing holds over
corners; the ring bench prints the least single-ended swing at the lanes (`buf_swing_v`). Resistor loads keep the half-circuits symmetric, so the
differential crossing, and with it the duty cycle, depends on matching alone; every matched
device is one multi-finger device so that its whole area sets its mismatch. The tails are
10 and 40 copies of the 50 uA IB diode (0.5 and 2.0 mA).

The buf bench drives the buffer with the extracted VCO at the band nearest 1 GHz, VCTRL at
0.70 V, and reads the duty of OUTP - OUTN through zero at the lane loads. Over 30 mismatch
samples at each corner it spans 48.863 to 50.856 % at tt, 48.857 to 50.848 % at ss and
48.795 to 50.977 % at ff, against 47 to 53 %, untrimmed (extracted VCO, clean-clone
`.ci/run` of 5fe35ac). At ss the top band runs below 1 GHz at VCTRL = 0.70 V in some
samples, so that corner's duty is read there.

### Control logic

The control logic (`rtl/`, top `sicring_ctrl`) runs on the reference clock. After reset it
raises PDB and waits 64 reference cycles for the bias and the ring to start, runs the band
search with HOLD high, closes the loop and watches for lock. The pump code follows the band
through a table that `model/pumptable.py` generates from the model bench's parameter files
of every corner and temperature end (`rtl/pump_table.svh`), unless you override it. Its ports and
registers are listed above under Pins and Registers.

The band search is binary, most significant bit first. Each trial's first counted divided edge
comes 8.5 reference cycles after its band change, and the divided clock's edges are counted over
64 reference cycles, through a Gray counter in the divided clock's domain and a two-flop
synchroniser, so a trial takes 75 cycles (notes/logic-count-window-lag.md). A bit is kept when the count is
under 64. A fifth window then counts whichever of the two bands around the target has no
count yet, and the band whose count is nearer 64 wins, the upper one on a tie. Band 15
counting under 64 ends the search after four windows. The divider is reset for four cycles
and released half a reference period before the loop closes, so the first divided edge
arrives near the closing reference edge.

LOCKED rises once the running difference between divided and reference edges since the
loop closed has stayed within one edge for 256 reference cycles. A change of two or more
from its value at lock is a loss of lock: LOL rises and the search runs again. A second loss
on the same band steps the band one code in the direction of the count, and the record of
losses is forgotten once LOCKED has held for 65,536 cycles. If LOCKED has not risen 2,048
cycles after the loop closes, the search runs again with the difference cleared; a second
such failure on one band steps the band toward the count, and a third sets `cal_fail`, after
which the search is retried every 65,536 cycles. `cal_fail` clears when LOCKED rises. A
watchdog in the divided clock's domain drops LOCKED, raises LOL and raises HOLD when eight
divided cycles pass with no reference edge (on the eighth or ninth divided edge after the
last reference edge, as their phases fall), so VCTRL settles at VMID while the reference is
lost.

The start-up sequence and its lock time are given above under Start-up sequence.

### Loop model

The model (`model/`) is a sampled loop: the PFD and pump deliver a charge each reference
cycle, the filter is discretised exactly, the ring integrates its frequency and the divider
counts its cycles. Its parameters are measured at each corner and temperature by the model
bench (`benches/model_bench.py`): the 16 bands at 0.40, 0.70 and 1.00 V, the ring's response
to a VCTRL step, the pump's effective up and down currents pulsed through the real PFD and
kit clock buffers as in lock, the filter's values fitted to an AC run with its loads, the
PFD's reset pulse and the bias block's settling. The search and the lock detector run as the
logic runs them. The bandwidth and peaking are the closed-loop jitter transfer's, over both
reference ends and every band in use with its table code.

The ring does not follow VCTRL at once. The level control and the triode servo put a lag of
a few nanoseconds between VCTRL and the frequency, and when cold the servo's loop rings: at
ss, -40 C the frequency overshoots its final step by 38 % about 11 ns after a VCTRL step and
settles over 20 ns more. A few percent of a step arrives through a slower pole of tens to
hundreds of nanoseconds. The bench steps VCTRL by 20 mV at VMID on the middle band in use,
beside an unstepped twin run, and fits the cycles gained on the twin over every two whole
cycles with a direct share, a fast branch (a second-order section and a pole) and a slow
pole (`benches/tuning.py`, within 3 % of the step). The model carries that path in its state,
so the bandwidth, peaking, phase margin, lock time and step comparison include it
(notes/tuning-step-cold-fit.md).

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice
has no periodic noise analysis and its devices are silent in transient. The ring's
contribution comes from its impulse sensitivity function, read from 21 small charge kicks
at seven phases over a whole cycle on three ring nodes, each read against an unkicked twin
run once the bias lines have settled (80 ns), and checked at each node against the frequency
change for a 10 uA DC current into it (notes/ring-isf-twin-run.md), and from the short-circuit noise
current at each ring node with the ring frozen at 12 points of its cycle (`.noise`). They
combine as the sum over nodes of [mean(G^2 S_white) + mean(G sqrt(S_flicker))^2]/(2 pi f)^2,
with G the phase shift per coulomb. The tails contribute through the ring's frequency change
for a small current step at each tail, times that tail's noise current. VBP and VTRI, the
two servo outputs that set the bank and the triode pair, are control lines. Each is forced
and stepped in a transient to give the ring's gain in Hz/V, and their noise is taken with
the servos running and the ring held at three points of its cycle. Their per-device parts
split it into the level control with the triode line, and the rest of the VCO's bias and
band bank. The pump's output noise with UP and DN both on is weighted by the reset pulse's
share of the reference period, the filter's resistors add their thermal noise, and the
divider and PFD add their switching nodes' noise over the edges' slew. Each source passes
through the sampled loop, images at multiples of the reference included, and is integrated
from 10 kHz to 100 MHz.

Over the six corner and temperature points the estimate is 36.7 to 76.6 ps. The model prints
each source's share beside the total, at the worst band of each point: the VCO's bias and
band bank (`jitter_bias_ps`) give 32.5 to 70.8 ps of it, the level control and the rest of
the tuning path (`jitter_tuning_ps`) 15.1 to 22.6 ps and the ring itself (`jitter_ring_ps`)
5.3 to 18.4 ps, most at ss, -40 C. The pump (`jitter_pump_ps`), the filter's resistors
(`jitter_filter_ps`), and the divider with the PFD (`jitter_edges_ps`) give at most 2.2, 1.1
and 0.6 ps each (model bench, clean-clone `.ci/run` of 5fe35ac). The
PFD's switching nodes are read with HOLD high, both flip-flops held clear, the state they
hold between edges in lock (notes/bench-pfd-noise-operating-point.md). The bias and band
bank's noise comes from the bank servo's reference currents
(notes/vco-bias-noise.md), so the jitter limit of 12 ps is not met by this VCO. With the
tuning path's section and pole fitted at each point, the phase margin is 58.6 to 64.9
degrees, and the model follows the settling run's step to within 2.3 to 5.7 % of its largest
error (model and loop benches, the same run).
