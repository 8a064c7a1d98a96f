# sicring

sicring is the transmit clock multiplier of a four-lane serial link on SKY130: it multiplies
a 50 to 62.5 MHz CMOS reference by 16 into a 0.8 to 1.0 GHz differential CML clock for four
half-rate 2:1 serializers (1.6 to 2.0 Gb/s), at 1.8 V +-5 % from -40 to 125 C. It is an
integer-N charge-pump PLL with a three-stage CML ring oscillator whose 4-bit band bank a
band search calibrates, and a third-order passive loop filter.

```
 REF ──►┌─────┐ UP/UPB ┌────┐ VCP ┌──────────┐ VCTRL ┌──────────────────┐  ┌─────┐ CLKP/N
        │ pfd │───────►│ cp │────►│ lf R1C1  │──────►│ vco: level ctrl  │─►│ buf │──► 4 x 40 fF
 DIV ──►│     │ DN/DNB │    │     │ C2 R3 C3 │       │ + 3-stage CML    │  └─────┘
   ▲    └─────┘        └────┘     └──────────┘       │ ring, 4-bit band │
   │                  ▲  ▲ HOLD: pump off, VCP=VMID  └────────┬─────────┘
   │   ┌───────┐       │  P1:P0 pump code           B3:B0 band │ RP/RN
   └───│ div16 │◄──────┼───────────────────────────────────────┘
  CMOS │ CML ÷2 x4, CML-to-CMOS │      ┌──────────────────────────┐
       └───────┘                └──────│ control logic (not built │◄── REF, reset, registers
       bias: constant-gm + start-up,   │ yet): sequencer, band    │──► LOCKED
       VMID bandgap, tail and pump     │ search, lock detection   │
       currents                        └──────────────────────────┘
```

## Results

Figures from the whole sign-off run, `signoff run signoff/sicring.toml`, that `.ci/run` made
on a clean clone of commit 6752d08 on 2026-12-20 (SIGNOFF OPEN; the run on a6df6ef before it
gave the same figures), schematic with wire loads,
no layout yet. "Worst" is over the row's corners, temperatures and supplies.

| row | limit | worst figure (where) | state |
|---|---|---|---|
| range_low | at most 800 MHz | 886.0 MHz (ff, 125 C, 1.89 V); 308 to 674 MHz at tt and ss | missed at ff, hot: pending |
| range_high | at least 1000 MHz | 1221.9 MHz (ss, -40 C, 1.71 V) | met |
| band_overlap | at least 0 % | -1444.6 % (ss, -40 C, 1.89 V; a band tunes backwards) | missed: pending |
| search_reach (drift included) | at least 0 % | -39.2 % (tt, 125 C, 1.89 V); -13.4 % without drift | missed: pending |
| divider_follows | 0 points | 2 points (ss, -40 C, 1.89 V, bands 14 and 15 at VCTRL = VDD) | missed: pending |
| tran_lock | at most 20 us | 1.72 us (ss); tt 1.06, ff 0.81 | met |
| spur | at most -30 dBc | -45.0 dBc (tt); ss -51.9, ff -63.2 | met |
| power (tt, 1.0 GHz) | at most 25 mW | 10.79 mW (tt), control logic not included | met |
| power_stretch | at most 15 mW | 10.79 mW (tt) | met |
| bias_settle (own row) | at most 1.28 us | 0.67 us (ss, -40 C, 1.71 V) | met |
| vmid (own row) | 0.67 to 0.73 V | 0.683 to 0.716 V | met |
| bandwidth, peaking, jitter, lock, model_agreement, duty, logic rows | | not built yet | pending |

Figures the same run printed for the datasheet (not gated): at tt the loop locked on band 5
with pump code 2 (Icp 99.8 uA up, 99.4 uA down, each held on at DC), Kvco 226 MHz/V at the
locked VCTRL of 0.706 V, a settled phase (DIV after REF) of 200 ps, and 3.1 mV of ripple at
62.5 MHz; at ss 243 ps and at ff 14 ps. The VCO drew 1.14 mA at tt near 1 GHz (`i_vco_ma`).
At ff the DC pump figures read 117.5 uA up and 66.9 uA down: the bench holds one side on,
which overflows the pump's dump follower (notes/cp-*.md); the loop pulses both sides.

Wall times (DR-8) in that run, on this machine's 8 cores: the whole `.ci/run` 40 min 18 s
(set-up included; budget 60); the transistor loop at ss 26 min 19 s (budget 30). The run on
a6df6ef took 38 min 7 s and 23 min 18 s.

Plots from the same run, made by `benches/plots.py` from its run folders: the ring bench's
five points at tt, and the loop at tt from an eighth-period phase error.

![tuning at tt](docs/plots/tuning_tt.png) ![lock at tt](docs/plots/lock_tt.png)

Only `SIGNOFF PASS` from `signoff run signoff/sicring.toml` is signed off. The run ends
SIGNOFF OPEN today: every row not met yet, and every part of the specification not built
yet, stands in [`signoff/pending`](signoff/pending) with its reason, and CI prints that list.

## Commands

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice, and the
sign-off command `signoff` on PATH), each command sets itself up (a Python venv in `.venv`
from `requirements.txt`):

    make loop CORNER=tt      # the main job: the whole transistor loop at one corner, until lock
    make test                # the tests: the whole sign-off run, then the bench script's unit tests

`.ci/run` installs what the project uses and calls `make test`. Other targets:

    make bench BLOCK=ring CORNER=ss   # the VCO with its real loads: bands, gain, range, search reach, divider check
    make bench BLOCK=bias CORNER=ff   # the bias block's start-up and outputs
    make unit                         # the bench script's unit tests alone
    python3 benches/swap.py vco cp    # the loop at tt with those blocks as transistors, the rest behavioural

`make model`, `make logic`, `make layout`, `make datasheet` and `make sweeps` stop with
"not built yet": those parts stand in `signoff/pending`.

## Tools this project needs

- `signoff`, the sign-off command (`signoff help`): the project's sign-off. It judges the
  rows locked in `signoff/sicring.limits.toml` (a copy of the specification's, compared by
  `signoff lock`) through the benches that `signoff/sicring.toml` lists. Only its
  `SIGNOFF PASS` is signed off.
- ngspice 45, the SKY130 kit (`sky130A`, `libs.tech/combined` models and the
  `sky130_fd_sc_hd` cells' SPICE), Python 3.11 with the packages in `requirements.txt`.

## Layout of the repository

| path | what |
|---|---|
| `ip/` | the seven leaf blocks, one hand-written SPICE subcircuit a file (`vco`, `div16`, `pfd`, `cp`, `lf`, `buf`, `bias`), and `sicring.spice`, the parent that joins them |
| `benches/run.py` | the script behind the command benches `ring` and `loop` |
| `benches/bias.sp` | the bias block's start-up deck (row bias_settle, the second review's case 1) |
| `benches/behavioural/` | behavioural stand-ins of each block, with the same ports, on which the loop was first closed (`benches/swap.py`) |
| `benches/plots.py` | tuning and lock-transient plots from bench runs |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `docs/review.md` | each design-review finding, the test or run that covers it, and its state |
| `notes/` | one short note for each design failure met, with its cause and fix |
| `tests/` | unit tests of the bench script's measures |
