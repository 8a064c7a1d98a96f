# sicring

sicring is the transmit clock multiplier of a four-lane serial link on SKY130. It multiplies
a 50 to 62.5 MHz CMOS reference by 16 into a 0.8 to 1.0 GHz differential CML clock for four
half-rate 2:1 serializers (1.6 to 2.0 Gb/s), at 1.8 V +-5 % from -40 to 125 C. It is an
integer-N charge-pump PLL with a three-stage CML ring oscillator whose 4-bit band bank a
binary band search calibrates, a third-order passive loop filter, and control logic in
SystemVerilog on the reference clock.

```
 REF ──►┌─────┐ UP/UPB ┌────┐ VCP ┌──────────┐ VCTRL ┌──────────────────┐  ┌─────┐ CLKP/N
        │ pfd │───────►│ cp │────►│ lf R1C1  │──────►│ vco: level ctrl  │─►│ buf │──► 4 x 40 fF
 DIV ──►│     │ DN/DNB │    │     │ C2 R3 C3 │       │ + 3-stage CML    │  └─────┘
   ▲    └─────┘        └────┘     └──────────┘       │ ring, 4-bit band │
   │                  ▲  ▲ HOLD: pump off, VCP=VMID  └────────┬─────────┘
   │   ┌───────┐       │  P3:P0 pump code           B3:B0 band │ RP/RN
   └───│ div16 │◄──────┼───────────────────────────────────────┘
  CMOS │ CML ÷2 x4, CML-to-CMOS │      ┌──────────────────────────┐
       └───────┘                └──────│ sicring_ctrl (rtl/):     │◄── REF, rst_n, registers
       bias: constant-gm + start-up,   │ sequencer, band search,  │──► LOCKED, LOL
       VMID bandgap, tail and pump     │ lock and loss detection  │
       currents                        └──────────────────────────┘
```

## Results

The circuits and benches of f0a42a6, with the VCO drawn (`layout/vco.tcl`, 38217 um2,
`vco.area_um2`) and every bench of both configurations simulating its extraction
(capacitance only, each device's fingers joined as one multiplied finger,
notes/vco-extraction-run-time.md). The other blocks are schematics with estimated wire
loads, and the control logic is routed by the stock OpenROAD flow. Every figure in the table
comes from the clean-clone `.ci/run` of f0a42a6 with an empty HOME, which exited 0: 31 of the
main configuration's 33 items passed (jitter and search_reach stand in `signoff/pending`), its
three faults were caught, and the VCO's configuration gave SIGNOFF PASS. signoff's own table
says "on the schematic" for every row whose run holds a schematic block; the ring, model, loop
and buf figures below are all on the extracted
VCO. Model rows come from the sampled loop model on the block measurements of the same run.
The loop rows come from the loop bench's two runs: the settling run with the ring and divider
behavioural, fitted to the corner's block measurements (tran_lock, spur, model_agreement,
vctrl_slope, slips), and ten reference cycles of the whole loop on transistors with the
extracted VCO, started in lock (tran_count, tran_sign, power). The state column says whether
the figure is the model's, the extracted VCO's, the schematic's or the routed logic's.

| row | limit | worst seen | where | state |
|---|---|---|---|---|
| range_low | at most 800 MHz | 776.3 MHz | ff, 125 C, 1.89 V | met, extracted |
| range_high | at least 1000 MHz | 1021.4 MHz | ss, 125 C, 1.71 V | met, extracted |
| band_overlap | at least 0 % | 78.49 % | ff, 125 C, 1.89 V | met, extracted |
| search_reach | at least 0 % | -6.850 % | ff, 125 C, 1.71 V | missed at 3 of 12 points, extracted (pending) |
| divider_follows | at most 0 points | 0 | every point | met, extracted |
| settle | at most 25 % | 16.66 % | ss, -40 C | met, extracted, on the HOLD path |
| bandwidth_min | at least 1.5 MHz | 1.694 MHz | ff, 125 C | met, model |
| bandwidth_max | at most 4.5 MHz | 4.300 MHz | ff, -40 C | met, model |
| bandwidth_typical | at least 1.5 MHz | 2.854 MHz | tt, 27 C | met, model |
| peaking | at most 3 dB | 2.353 dB | ff, 125 C | met, model |
| jitter | at most 12 ps | 76.21 ps | ss, -40 C | missed at all six points, model (pending) |
| lock | at most 20 us | 14.08 us | every model point | met, model |
| tran_lock | at most 20 us | 1.656 us | ss | met, extracted |
| spur | at most -30 dBc | -64.76 dBc | ff | met, extracted |
| power | at most 25 mW | 13.26 mW | tt | met, extracted (analog blocks; 14.84 mW with the logic) |
| model_agreement | at most 20 % | 4.88 % | ff | met, extracted |
| vctrl_slope, slips | at most 4 mV/us, 0 | 0.306 mV/us, 0 | ss | met, extracted |
| tran_count, tran_sign | at most 0, 0 | 0, 0 | tt, ss, ff | met, extracted |
| zero_charge | at most 2.5 fC | 2.011 fC | ff, 125 C | met, schematic |
| up_down | at most 5 % | 4.403 % | ff, 125 C | met, schematic |
| bias_settle | at most 1.28 us | 0.670 us | ss, -40 C, 1.71 V | met, schematic |
| vmid | 0.67 to 0.73 V | 0.683 to 0.716 V | ff, 125 C, 1.71 V (least) | met, schematic |
| vmid_start | at most 5 mV | 2.719 mV | ss, -40 C, 1.71 V | met, schematic |
| duty | 47 to 53 % | 48.801 to 50.888 % | ff, sample 5 (least) | met, extracted, all 90 samples (30 at each of tt, ss and ff) |
| logic_failures, logic_reset | 0, 0 | 0 failed, 0 unknown outputs | | met, RTL |
| logic_setup, logic_hold, logic_drc, logic_lvs | at least 0 ns, 0 ns; at most 0, 0 | 0.90 ns, 0.15 ns, 0, 0 | slow (setup), fast (hold) | met, routed (12546 um2, 1.58 mW) |
| extracted_coverage (vco.toml) | 0 MHz uncovered | 0 MHz at all 12 points | | met, extracted |
| ring_phase_noise (printed only) | none | -73.03 dBc/Hz at 1 MHz | tt | printed, extracted |
| sizing_estimate (printed only) | none | 114.8 to 177.2 % (closed form over the bench, band 0) | ff to ss, each corner's own point | printed (notes/bench-sizing-cell-form.md) |

Beside the rows, from the same run: the ring's gain (`kvco_min_mhz_v` to `kvco_max_mhz_v`
over the bands in use) is 416 to 447 MHz/V at -40 C and 237 to 262 MHz/V at 125 C at tt,
364 to 401 against 229 to 252 at ss and 468 to 496 against 241 to 263 at ff, so it spreads
1.88:1, 1.75:1 and 2.06:1 over the twelve points of tt, ss and ff, and the least bandwidth sits
at the hot points. The drawn ring runs at 0.775, 0.780 and 0.789 of the bare schematic at tt,
ss and ff (`extracted_ratio`, band nearest 1 GHz at VMID, each corner's own point), and at
0.998, 0.977 and 1.070 of the schematic with its former wire-load estimate of 75 fF a node
(`extracted_ratio_prelayout`). The level control's degeneration resistor is drawn at its
designed 33.43 kohm (33.42 kohm extracted at tt, `benches/rdeg_op.py`,
notes/vco-layout-degeneration-resistor.md). The loop's static phase offset is -10.5 ps at tt,
+2.9 ps at ss and -0.1 ps at ff (`phase_offset_ps`, loop bench). The buffer's least
single-ended swing at the lanes, `buf_swing_v`, is 0.500 V at ff, 125 C, 1.71 V and up to
0.621 V at the other ring points. The power row covers the analog blocks on transistors; the
routed logic adds 1.58 mW (the flow bench's power report at the typical Liberty corner), so
the whole IP draws 14.84 mW at tt, 1.0 GHz.

Jitter is 36.8 to 76.2 ps over the six model points. By source at the worst point (ss,
-40 C) it is `jitter_bias_ps` 70.4, `jitter_tuning_ps` 22.4 and `jitter_ring_ps` 18.4, the
pump 2.16, the filter 0.89 and the edges 0.55. The ring's share, read from a twin-run ISF checked by
DC injection at every node (notes/ring-isf-twin-run.md), is 5.3 to 9.7 ps at the other five
points. The VCO's bias and band bank lead it, and the VCO's fourth cut is the redesign for it.
Three attempts at the third cut are recorded (notes/vco-third-cut.md).

The settling decks run on the pump's HOLD path, the start to 2.9 us after PDB and each band
switch to 1.5 us after it, with no source on VCTRL, VCP or VMID
(notes/settle-start-hold-path.md). They cost about 650 core-seconds at each model point in a
development run on a quiet machine, against about 150 for the shorter decks before, so about
40 core-minutes more over the six model points, some five minutes of wall time on 8 cores.

Wall time: the clean-clone `.ci/run` of f0a42a6 with an empty HOME took 82.9 minutes (4971 s)
on 8 cores (AMD EPYC at 2.45 GHz) with nothing else running but file edits and one 13 s unit
test. `make test` runs the two configurations and the unit tests side by side: the main
configuration's rows took 4531 s and its three faults' reruns 405 s, while the VCO's
configuration (1005 s of rows, its layout fault 15 s) and the unit tests (124 s, 319 passed)
ran beside them. Every job is one ngspice thread, and the load average, logged every 30 s from
the 23rd minute, stayed at 8 until the 73rd, when the main rows ended; the faults' reruns
filled the last 8 minutes with one to four runs. So the wall time is mostly the work over 8
cores: a ring point at the temperature and
supply extremes took 18 to 20 minutes and a model point 33 to 48. The run of aec435f, with the
same benches but for duty's mend, took 60.2 minutes (3611 s) on a faster machine of the same
kind, and the project's 60 minutes is not met on this one. Since that run, a run whose
operating point falls back stops there instead of finishing its transient first
(notes/ci-fallback-runs-stopped.md: 772 s of the run's work, up to 6 minutes of one model
point), and the ring's runs at each corner's own point simulate the window edges of the two
bands their rows read (notes/ci-ring-own-point-edges.md); neither moves a figure. On a slower
8-core machine (2.0 GHz) every job took about three times as long, and the time-outs leave room
for it (notes/ci-bench-time-outs.md). A `make loop`, run on a fresh clone of
a4e72d8 with an empty HOME and nothing built, took 9.9 minutes (592 s), layout, extraction
and virtual environment included, and ended with the loop's figures and its plot.

Plots: the drawn VCO ([doc/plots/vco_layout.png](doc/plots/vco_layout.png), made by `make layout`
from the built GDS of 73881ea); the tuning curves at tt's five points (`make bench BLOCK=ring CORNER=tt` on a clean clone
of 54c6558, the second cut with the first pump, [doc/plots/tuning_tt.png](doc/plots/tuning_tt.png));
the settling run's lock beside the model's (`make loop` on a fresh clone of a4e72d8 with an
empty HOME, [doc/plots/lock_tt.png](doc/plots/lock_tt.png)); and the closed-loop phase noise by
source at tt, -40 and 125 C, labelled with the model's share figures
([doc/plots/phase_noise_tt_temp_125.png](doc/plots/phase_noise_tt_temp_125.png) and
[doc/plots/phase_noise_tt_temp_-40.png](doc/plots/phase_noise_tt_temp_-40.png)), which the model
bench wrote in the clean-clone `.ci/run` of 5fe35ac.

Only `SIGNOFF PASS` from `signoff run` on both configurations is signed off. Every row not
met yet, and every part of the specification not built yet, stands in
[`signoff/pending`](signoff/pending) with its reason, and CI prints that list.

## Commands

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice with its shared
library, Icarus Verilog, and the sign-off command `signoff` on PATH), each command sets
itself up (a Python virtual environment in `.venv` from `requirements.txt`):

    make loop                # the main job: the loop at tt until it has settled, then ten cycles on transistors alone
    make test                # the tests: the whole sign-off run of both configurations and the unit tests, side by side

`.ci/run` installs what the project uses and calls `make test`. Other targets:

    make bench BLOCK=ring CORNER=ss   # the VCO with its real loads at one corner: bands, gain, drift, reach, divider check, phase noise
    make bench BLOCK=bias CORNER=ff   # the bias block's start-up and VMID
    make bench BLOCK=vco CORNER=tt    # the VCO alone as its own configuration's cell: the part of 0.8 to 1.0 GHz left uncovered
    make bench BLOCK=buf CORNER=ss    # the output buffer's duty at the lanes under mismatch, 30 samples, driven by the extracted VCO
    make model CORNER=tt              # the sampled loop model on this corner's block measurements, and its phase-noise plot
    make logic                        # the control logic's cocotb cases around the loop model, and its reset test
    make sweeps                       # outside the sign-off (doc/sweeps.md): lock time over the range, jitter at every pump code,
                                      # power over the range at tt, the crossings and the ring's start drift
    make unit                         # the unit tests alone

`make loop`, `make model`, `make bench` and `make sweeps` first build the drawn VCO and its
extraction from `layout/vco.tcl` when they are missing or older than their sources, since
every bench simulates it. `make loop`, `make model` and `make bench` take CORNER=tt unless you
name another (`make loop CORNER=ss`), and print their bench's log as it runs: each block measurement, each settling
check of the loop. The loop bench first measures the blocks, then runs the loop with the ring
and divider behavioural (fitted to those measurements) until its phase error has settled, and
then runs ten reference cycles of the whole loop on transistors, started in lock, with REF
before and after DIV: the whole transistor loop took over 30 minutes a corner
(notes/loop-cascode-pump-run-time.md).

`make bench`, `make loop` and `make model` write their plots even when a row they print is
missed, and then exit with the sign-off command's status, so a missed row (today jitter, in
`make model`) ends them non-zero. `make datasheet` writes the datasheet's results table from a
sign-off run's `spec/values.csv` (`make datasheet VALUES=... RUN="..."`, by `doc/results.py`),
and stops without touching the datasheet when the file is missing or a line can't be read.
`make flow` takes the control logic through the stock OpenROAD flow on sky130hd at the slow and
fast corners, with Magic's DRC and Netgen's LVS of the final GDS (`flow/run.py`, the sign-off's
`flow` bench). An unknown CORNER or BLOCK stops with a message that lists the choices.

## Tools this project needs

- `signoff`, the sign-off command (`signoff help`): the project's sign-off. It judges the
  rows locked in `signoff/sicring.limits.toml` and `signoff/vco.limits.toml` (copies of the
  specification's, compared by `signoff lock`) through the benches that
  `signoff/sicring.toml` and `signoff/vco.toml` list. Only its `SIGNOFF PASS` is signed off.
- ngspice 45 with `libngspice` (the loop bench stops and resumes its run through the shared
  library), the SKY130 kit (`sky130A`, `libs.tech/combined` models and the
  `sky130_fd_sc_hd` cells' SPICE), Icarus Verilog 13, and Python 3.11 with the packages in
  `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb).

## Layout of the repository

| path | what |
|---|---|
| `ip/` | the seven leaf blocks, one hand-written SPICE subcircuit a file (`vco`, `div16`, `pfd`, `cp`, `lf`, `buf`, `bias`), and `sicring.spice`, the top level that joins them |
| `rtl/` | the control logic, one SystemVerilog module a file, top `sicring_ctrl`; `pump_table.svh` is generated by `model/pumptable.py` |
| `model/` | the sampled loop model: time-domain loop, z-domain transfers, noise and jitter, band search and lock as the logic runs them, pump-code table, sizing equations |
| `benches/` | the benches: `run.py` (ring, vco, model, loop and pump command benches), `ring.py`, `loop.py`, `model_bench.py`, `pump.py`, `filter.py`, `noise.py`, `tuning.py`, `settle.py`, `logic.py`, `bias.sp` (a deck), `blocks.py` (blocks placed from the top level with their users' loads), `follow.py` (the make targets' progress), `sweeps.py` and `start_drift.py` (make sweeps), `rdeg_op.py` (the degeneration resistor, drawn against designed, at one corner), `vmid_op.py` (VMID at the ring bench's operating point at every corner, 18 points) |
| `signoff/` | the sign-off configurations, the locked limits, and `pending` |
| `doc/` | `datasheet.md` (the user guide, with its results table written by `results.py`), `design_review.rst` (each review finding, its test and its state), `sweeps.md`, plots |
| `notes/` | one short note for each design failure met, with its cause and fix |
| `tests/` | unit tests of the measures and the model, the logic's cocotb bench (`tests/logic/`), the parameter case it runs on (`tests/cases/`), fault patches (`tests/faults/`) |
