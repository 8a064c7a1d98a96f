# ci: the sign-off run took over 120 minutes

**What failed.** The project's CI on commit 19a8ab3 did not finish within its 7200 s; `make
test` was stopped while the main configuration's sign-off was still running. On this
machine the clean-clone run of 4d7338f (8 cores) had taken 58 minutes for its rows alone,
and its faults' reruns were still running at 77 minutes.

**Cause.** Four costs, read from the run folders of that run by their files' times:
- Every short transient (a ring point: about 5300 iterations) first solved its operating
  point by source stepping with 2000 iterations a step, which took about 7000 iterations
  where a step failed and was cut (notes/bench-op-fallback.md). A ring point took 12 to
  26 minutes, a model point 12 to 21.
- The ring bench made its phase-noise runs (about 8 minutes) at all 15 of its points, while
  its only row that reads them, ring_phase_noise, reads the three corners' own points.
  At tt's own point (27 C, 1.80 V) it also ran the drift to the four extremes and the
  divider check, which no row reads there.
- The PFD noise deck took 50000 iterations a step after 4d7338f, which kept the model bench
  at tt, 125 C over 30 minutes in that deck alone (notes/bench-pfd-noise-operating-point.md).
- The main configuration's filter fault reruns the model bench at its six points, and the
  sign-off gives each of the three faults a third of the cores: two model points at a time,
  three rounds of 10 to 13 minutes (the run of 8eea4a8 below).

**Fix.** Decks solve with 200 iterations a step first and redo only what fell back with 2000
(benches/spice.py); a fallback's pseudo-transient is cut to 2 ns. The ring bench checks drift,
search margin and the divider at the temperature and supply extremes, where their rows read
them, and makes its noise runs and closed-form estimate at each corner's own point (at ss and
ff that point is an extreme too, so it makes both there). The PFD noise deck holds the PFD
clear and solves by gmin stepping with a check on the bias block's state. Measured with
`signoff sim` on these changes, one corner at a time with 5 to 7 points side by side: a ring
point at an extreme took 7 to 9 minutes (was 12 to 26), tt's own point 7 minutes with its
noise runs (was 16), ff's own point 11 minutes, and a model point 11 to 13 minutes (was 12
to 21). The figures stayed as they were: search_margin_pct -2.155 % at ff, 125 C, 1.71 V
(was -2.157 %), pn_1mhz_dbc -73.12 dBc/Hz at tt (was -73.13) and -71.95 at ff (was -71.95).

The clean-clone run of 8eea4a8 with these changes finished its rows in 36 minutes (the `spec`
check's 2172 s), but its filter fault then ran the model bench two points at a time for over
20 minutes more. So the model bench now runs its independent ngspice sessions three side by
side (benches/model_bench.py, `SESSIONS`): the two halves of each band pass, then the two
noise bands, the control step, the bias start-up, the pulsed pump and the filter, then the
pump's and the PFD's noise. At ss (both temperature ends side by side, `signoff sim`) the
bench took 5.1 minutes against 10.8 and 9.4 in that run, and printed the same figures
(jitter_ps 59.85 and 57.677, bw_min_mhz 2.9718 and 1.8027).

The clean-clone run of 2f87a7e took 70 minutes: its faults' reruns 16 minutes (964 s,
against 35), but its rows 44 minutes (2665 s, against 36). The model bench's extra sessions
take cores from the other benches while every core is busy, and the transistor loops, which
start last and run longest, took 20 to 22 minutes against 15 to 18. Still open: the model
bench should take extra sessions only where cores are idle (the faults' reruns), and the
whole run is to come under 60 minutes. A `make sweeps` run at nice 19 shared the machine
with the run of 2f87a7e from its start.

**Later: sessions on idle cores.** The model bench now reads the load average when a point
starts and opens one ngspice session, plus one for each idle core, at most four
(`sessions_now` in benches/model_bench.py; each band pass is split into that many sessions).
In the clean-clone run of 8beb3b4, with nothing else on the machine, every model and loop
point of the main run started at a load of 8.0 to 8.3 and took one session, and the fault
reruns took three or four. The whole `.ci/run` took 44 minutes (2619 s): rows 28 minutes
(1676 s), the faults' reruns 10 (583 s), the VCO alone 5 (320 s). The three transistor loops
took 10 to 13 minutes from their start (their folders' times), against 20 to 22 in the run of 2f87a7e.

**Again over 120 minutes (the try that ended at 1f33662 (unlanded work, not in the history)).** The project's CI ran past its
7200 s on the pump's second attempt: the main configuration's faults had passed and the VCO's
configuration had started when `make test` was stopped. The transistor loop at ss was the
longest run (notes/loop-cascode-pump-run-time.md), and a clean-clone run of 7890d9d (unlanded work, not in the history) had taken
7046 s.

**What the queue does.** The sign-off puts every (bench, point) that its rows ask for into one
queue of as many workers as cores, in the order of the rows, the locked file's first. A row
without `at` asks for the corner's own point, and a row with `at = {temp}` asks for the
corner's supply at each temperature; each of these is a run of its own even where its
temperature and supply are those of another row's point. In a clean-clone run of c111120 (unlanded work, not in the history)
(stopped at 63 minutes, figures kept for the README) the ring bench made 21 runs: its 12
extremes, the three own points of the stretch rows, and six points of the settling row, where
ss and ff repeated all of an extreme's work. Ring runs took 17 to 32 minutes each with eight
side by side, and a model point 25 to 30.

**Fix.** The ring bench reads the run's conditions from its folder's name (the corner, then
`_temp_T` and `_vdd_V`) and makes only what the asking rows read: the range rows' work where
both are given, the settling alone where only the temperature is, the noise runs and the
closed-form estimate where neither is. The model bench leaves out its noise runs and the
ring's settling at 27 C, where only the bandwidth row reads it, which is also the point the
filter fault reruns. The loop bench's two runs replace the whole transistor loop.

**The refused submission of the pump's repairs.** Its CI took 95 minutes (5729 s) and ended
with status 2: the VCO's configuration failed on its own bench (notes/ci-vco-bench-filter-cell.md),
and the model bench at ss, -40 C had stopped in its filter deck (notes/bench-filter-vco-load.md).
With both mended and nothing else changed in the benches' work, the clean-clone `.ci/run` of
2ccdfad took 48.6 minutes (2916 s): the main configuration's rows 2064 s, its faults' reruns
323 s, the VCO's configuration 454 s. A corner of the ring, model, loop and pump benches costs
about 90 core-minutes (`signoff sim` at ss on 69f305e: ring 41, model 33, loop 7, pump 6).
