# sicring review table

Each finding of the plan's design review (DR-1 to DR-8) and of the second review of the
plan (SR-1 to SR-5), the test or run that covers it, and its state. States: **met** (the
named run shows it), **open** (built, the named run shows it missed; the figure stands in
`signoff/pending`), **not built** (the part that covers it does not exist yet; it stands in
`signoff/pending`). Figures name the run that made them; the results table in the README
has the dates.

## Design review

| finding | covered by | state |
|---|---|---|
| DR-1 the pre-layout ring's margin does not survive extraction | AD/AS/PD/PS on every transistor of `ip/`; ring wire loads `* wire load` (a quarter of the node's device capacitance, at least 20 fF); ring bench rows range_low, range_high at every corner, temperature and supply on the schematic. The extracted ring and the printed schematic-to-extraction ratio need the drawn VCO. | schematic: range_high met (1221.9 MHz worst), range_low open (886 MHz at ff, 125 C, 1.89 V), ring bench 2026-12-20; extracted part and the ratio: **not built** (`vco-layout`) |
| DR-2 the band search keeps a band that can't reach the target | ring bench `search_margin_pct` (row search_reach): each band the search can pick for a 0.8 to 1.0 GHz target must reach from VMID the farthest target it serves plus one count, plus drift (SR-2). The cocotb cases (target on a band's count, between bands) and the model's lock sweep over targets need the logic and the model. | ring part **open**: least margin -39.2 % with drift, -13.4 % without (ring bench, 2026-12-20); logic and model parts: **not built** |
| DR-3 the level-control pair can't use the top of the window | window 0.40 to 1.00 V, VMID 0.70 V in every bench; the ring bench measures every band at both window edges at 1.71 and 1.89 V and -40 and 125 C at every corner; search_reach | **met** for the top of the window: at ss, -40 C, 1.71 V every band's frequency still rises from 0.70 to 1.00 V, by 28 to 242 MHz (ring bench, 2026-12-20); the window's reach itself is open under DR-2, and some bands tune backwards between 0.40 and 0.70 V at cold points (band_overlap, open) |
| DR-4 the loop gain spreads wider than the bandwidth window | pump reference = a voltage across res_high_po in `bias` (Icp x R1 is a resistor ratio); pump code from the band (`PUMP_CODE` in `benches/run.py`, a placeholder until the model sets it from each band's measured gain, to be carried by the logic); the loop bench prints the gain and pump current it used. Bandwidth and peaking for every band at every corner need the model. | circuit part built; bandwidth rows: **not built** (`model-bench`) |
| DR-5 the lock detector false-locks, has a dead zone and can livelock | cocotb cases for a clean lock, a 0.2 % slip, a stall at the window edge, the band step | **not built** (`logic-bench`) |
| DR-6 LOCKED stays high when the reference stops | cocotb case that stops REF while locked; watchdog in the divided clock's domain | **not built** (`logic-bench`) |
| DR-7 the ring's bias and band-bank flicker is not budgeted | VCO bias RC-filtered below 100 kHz in `bias`; tail and bank devices at least twice minimum length in `vco`; jitter by source in the model | circuit part built; jitter: **not built** (`model-bench`) |
| DR-8 the checks may not fit CI's 120 minutes | the loop starts from the band the search picks, VCTRL at VMID and an eighth-period phase error; the loop bench measures only the 16 bands at VMID and the picked band's gain; the divider sweep lives in the ring bench alone; wall times of one loop run at ss and of the whole `signoff run` in the README | **met**: in the CI runs of 2026-12-20 (clean clones of a6df6ef and 6752d08, 8 cores) the whole `.ci/run` took 38 min 7 s and 40 min 18 s (budget 60), the loop at ss 23 min 18 s and 26 min 19 s (budget 30) |

## Second review of the plan

| case | covered by | state |
|---|---|---|
| SR-1 the first band search counts the ring before its filtered bias has settled | `bias` shorts its VCO filter resistor for a self-timed interval after PDB rises, with no new port; own row bias_settle (deck `benches/bias.sp`): IBVCO within 1 % of its final value by 1.28 us after PDB rises, at every corner, -40 and 125 C. Feeding the settling into the model's search needs the model. | **met** on transistors: settle_us 0.13 to 0.67 us at tt, ss and ff, -40 and 125 C, 1.71 and 1.89 V (bias bench, 2026-12-20); model part **not built** |
| SR-2 search_reach leaves out drift after lock | the ring bench subtracts, in each direction, the band's frequency drift at fixed band and VCTRL to the other temperature and supply extremes (-40 and 125 C, 1.71 and 1.89 V) from `search_margin_pct`; it also prints `search_margin_no_drift_pct` and `drift_max_pct` | built; the row it feeds, search_reach, is **open** (drift 20 to 50 %, notes/vco-drift-and-reach.md) |
| SR-3 a second loss of lock can move the loop off a good band, and it never retries | rule for the logic: if LOCKED has not risen within a set time after the loop closes, the search reruns with the difference cleared; the count of losses on a band is forgotten once LOCKED has held for a set time | **not built** (`logic-bench`) |
| SR-4 both bandwidth rows read one figure | rule for the model bench: the locked rows both read `model.bw_mhz`, so the bench prints as `bw_mhz` whichever extreme over references and bands breaks its limit, or else the one nearest its limit, and prints both extremes under their own names | **not built** (`model-bench`) |
| SR-5 the duty bench may leave the ring's mismatch unjudged | rule for the buf bench: BUF is driven by the transistor VCO, mismatch drawn in both, duty measured at the four serializer loads | **not built** (`buf-bench`) |
