# ci: a run whose operating point fell back spent its whole transient before running again

**What failed.** Nothing failed, but time was lost. A bench deck whose operating point falls
back (source stepping fails with 200 iterations a step) runs again with 2000
(`benches/spice.py`, notes/bench-op-fallback.md), and the first run went on through its whole
transient before its log was read. In the clean-clone `.ci/run` of f0a42a6 (82.9 minutes)
nine such first runs took 772 s in all at the model bench's points: at tt, -40 C the first
try of the band switch 8 to 4 took 216 s and the control step's two decks 66 and 67 s; at ss,
125 C and ff, -40 C the switch 8 to 4 took 192 and 184 s (times from the run folder's files).
The model bench runs its sessions one at a time on a loaded machine, so each of these
lengthened its point, and the model points were among the run's longest jobs.

**Cause.** `_batch` waited for ngspice to end before it read the log, and only then did
`ngspice()` see the fallback.

**Fix.** A single run (not a marked deck of ring points, whose points the caller redoes one
by one) is read line by line as it runs and is stopped at the first line that names a
fallback; its log ends with a line that says so, and the run is made again with 2000
iterations a step as before, or fails. Nothing else in the deck changes, and the second run is
the same deck as before, so no figure can move. A time-out now stops the run's whole process
group. Unit tests drive a stand-in ngspice on PATH (tests/test_benches.py: stopped at its
fallback within seconds, a run without a stop pattern read to its end, a run past its minutes
failed). In `signoff sim` of the model bench at tt on 16fd007, the first tries at tt, -40 C
that fell back took 14, 7 and 8 s where the same decks took 216, 66 and 67 s in the run of
f0a42a6.
