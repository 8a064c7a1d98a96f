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

Figures from the sign-off run of commit 8beb3b4 on a clean clone with an empty HOME
(`.ci/run`, 8 cores), on the schematic with estimated wire loads: nothing is drawn yet, so
no figure is extracted. Model rows come from the sampled loop model on that run's block
measurements at each corner and temperature end. Worst figure over the row's corners,
temperatures and supplies; a pending row stands in `signoff/pending` with its reason.

| row | limit | worst | where | from | state |
|---|---|---|---|---|---|
| range_low | at most 800 MHz | 748.6 MHz | ff, 125 C, 1.89 V | schematic | met |
| range_high | at least 1000 MHz | 1059.0 MHz | ss, 125 C, 1.71 V | schematic | met |
| band_overlap | at least 0 % | 77.582 % | ff, 125 C, 1.89 V | schematic | met |
| search_reach | at least 0 % | -2.101 % | ff, 125 C, 1.71 V | schematic | missed (pending) |
| divider_follows | at most 0 points | 0 points | tt, -40 C, 1.71 V | schematic | met |
| bandwidth_min | at least 1.5 MHz | 1.7303 MHz | ff, 125 C | model | met |
| bandwidth_max | at most 4.5 MHz | 3.8287 MHz | ff, -40 C | model | met |
| peaking | at most 3 dB | 2.2087 dB | ff, 125 C | model | met |
| jitter | at most 12 ps | 59.46 ps | ss, -40 C | model | missed (pending) |
| jitter_stretch | at most 9 ps | 59.46 ps | ss, -40 C | model | missed (stretch) |
| lock | at most 20 us | 13.78 us | tt, -40 C | model | met |
| tran_lock | at most 20 us | 0.9357 us | ss | schematic | met |
| tran_lock_typical | at most 20 us | 0.2797 us | tt | schematic | met |
| spur | at most -30 dBc | -80.021 dBc | ss | schematic | met |
| power | at most 25 mW | 12.829 mW | tt | schematic | met |
| power_stretch | at most 15 mW | 12.829 mW | tt | schematic | met (stretch) |
| model_agreement | at most 20 % | 3.691 % | ss | schematic | met |
| duty | at least 47, at most 53 % | none |  | schematic | not built (pending) |
| ring_phase_noise | none | -73.12 dBc/Hz; -71.80 to -74.05 over tt, ss and ff | tt | schematic | printed (stretch) |
| sizing_estimate | none | none | | schematic | not made: the ring's clamp never conducts (stretch) |
| logic_failures | at most 0 tests | 0 tests | tt | RTL | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | RTL | met |
| logic_setup | at least 0 ns | none |  | flow | not built (pending) |
| logic_hold | at least 0 ns | none |  | flow | not built (pending) |
| logic_drc | at most 0 violations | none |  | flow | not built (pending) |
| logic_lvs | at most 0 errors | none |  | flow | not built (pending) |
| vctrl_slope | at most 4 mV/us | 0.1779 mV/us | tt | schematic | met |
| slips | at most 0 cycles | 0 cycles | tt | schematic | met |
| bias_settle | at most 1.28 us | 0.66977 us | ss, -40 C, 1.71 V | schematic | met |
| vmid | at least 0.67, at most 0.73 V | 0.68314 V | ff, 125 C, 1.71 V | schematic | met |

Jitter is printed at all six model points, 46.7 to 59.5 ps: the VCO's bias and band bank
give 41.3 to 54.9 ps, its level control 17.3 to 21.0 ps and the ring 8.5 to 11.1 ps
(notes/vco-bias-noise.md). The VCO alone (`signoff/vco.toml`, same run) leaves no part of 0.8
to 1.0 GHz uncovered on the schematic at any of its 12 points, and ends SIGNOFF OPEN; its
extracted figure waits for the drawing. Both configurations ended SIGNOFF OPEN and `.ci/run`
exited 0. The three faults were caught: the logic fault failed logic_failures, the VMID
fault failed vmid and the filter fault failed bandwidth_min.

Wall time on 8 cores: 44 minutes (2619 s, `.ci/run` from start to exit, nothing else running
on the machine): the main configuration's rows 28 minutes (its `spec` check's 1676 s), its
faults' reruns 10 (583 s), the VCO alone 5 (320 s); the transistor loop at ss took 13
minutes of the rows (its run folder's times). The model bench runs its ngspice
sessions side by side only on cores left idle (notes/ci-time-out.md); the earlier clean-clone
runs of 8eea4a8 and 2f87a7e took 79 and 70 minutes. A second whole run, on a clean clone of
a3c87a7 (the same circuits, the divider latch's strip counts in a local `.param`, and this
Makefile) in a temporary folder, exited 0 in 42 minutes (2506 s) with every figure the same
as the run of 8beb3b4; there `signoff lock` had no `../shared` beside the clone, so its lock
check compared nothing (N/A).

Plots, each made by its make target on a clean clone of 54c6558 with the Makefile of 58320df (the design of the run
above): the tuning curves at tt's five points (`make bench BLOCK=ring CORNER=tt`,
[doc/plots/tuning_tt.png](doc/plots/tuning_tt.png)), the transistor loop's lock beside the
model's (`make loop CORNER=tt`, [doc/plots/lock_tt.png](doc/plots/lock_tt.png)) and the
closed-loop phase noise by source at tt, -40 and 125 C (`make model CORNER=tt`,
[doc/plots/phase_noise_tt_temp_125.png](doc/plots/phase_noise_tt_temp_125.png) and
[doc/plots/phase_noise_tt_temp_-40.png](doc/plots/phase_noise_tt_temp_-40.png)).

Only `SIGNOFF PASS` from `signoff run` on both configurations is signed off. Every row not
met yet, and every part of the specification not built yet, stands in
[`signoff/pending`](signoff/pending) with its reason, and CI prints that list.

## Commands

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice with its shared
library, Icarus Verilog, and the sign-off command `signoff` on PATH), each command sets
itself up (a Python virtual environment in `.venv` from `requirements.txt`):

    make loop CORNER=tt      # the main job: the whole transistor loop at one corner, until it has settled
    make test                # the tests: the whole sign-off run of both configurations, then the unit tests

`.ci/run` installs what the project uses and calls `make test`. Other targets:

    make bench BLOCK=ring CORNER=ss   # the VCO with its real loads at one corner: bands, gain, drift, reach, divider check, phase noise
    make bench BLOCK=bias CORNER=ff   # the bias block's start-up and VMID
    make bench BLOCK=vco CORNER=tt    # the VCO alone as its own configuration's cell: the part of 0.8 to 1.0 GHz left uncovered
    make model CORNER=tt              # the sampled loop model on this corner's block measurements, and its phase-noise plot
    make logic                        # the control logic's cocotb cases around the loop model, and its reset test
    make sweeps                       # the crossings and the ring's start drift, outside the sign-off (doc/sweeps.md)
    make unit                         # the unit tests alone

`make bench`, `make loop` and `make model` write their plots even when a row they print is
missed, and then exit with the sign-off command's status, so a missed row (today jitter, in
`make model`) ends them non-zero. `make layout`, `make flow` and `make datasheet` stop with
"not built yet": those parts stand in `signoff/pending`. An unknown CORNER or BLOCK stops
with a message that lists the choices.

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
| `benches/` | the benches: `run.py` (ring, vco, model and loop command benches), `ring.py`, `loop.py`, `model_bench.py`, `pump.py`, `filter.py`, `noise.py`, `tuning.py`, `logic.py`, `bias.sp` (a deck), `sweeps.py` and `start_drift.py` (make sweeps) |
| `signoff/` | the sign-off configurations, the locked limits, and `pending` |
| `doc/` | `datasheet.md` (draft), `design_review.rst` (each review finding, its test and its state), `sweeps.md`, plots |
| `notes/` | one short note for each design failure met, with its cause and fix |
| `tests/` | unit tests of the measures and the model, the logic's cocotb bench (`tests/logic/`), the parameter case it runs on (`tests/cases/`), fault patches (`tests/faults/`) |
