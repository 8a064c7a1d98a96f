# ci: the ring bench ran past its 45 minutes on a slower machine

**What failed.** The clean-clone `.ci/run` of 3f5e053 (empty HOME, `../shared` beside it) was
stopped after 48 minutes, because it could no longer pass. Five of the eight ring bench points
that the main configuration started first (ss and tt, -40 and 125 C, 1.71 and 1.89 V) ended at
the bench's 45-minute time-out with their edge and divider runs unfinished, and the other three
finished just inside it. The model, loop, pump and buf benches had not started yet. The VCO's
configuration, run beside it, passed in 2342 s of rows against 812 s in the clean-clone run of
7704974, and the 258 unit tests took 310 s against 88 s.

**Cause.** The machine, not the change. This machine has eight 2.0 GHz cores, and every job of
the run took about three times as long as on the machine that ran 7704974. One band deck of
the ring bench (16 bands at VMID, tt, 125 C, 1.89 V, from that run's folder) took 163 s alone
with the cells of 3f5e053 and 166 s with the bias and VCO bias cells of 7704974, so the new
cells cost nothing. Beside the main configuration's eight jobs ran the VCO's eight and the unit
tests, and the model bench's first points each started four sessions while the load average
still showed idle cores, so about 20 processes shared 8 cores and each ring point had well under
half a core.

**Fix.** The time-outs are guards against a hung run, not figures, so they now leave room for a
machine at this speed with both configurations side by side: ring and model 100 minutes, loop
90, pump 45, buf 25, the VCO's bench 60, and an ngspice run inside a bench 80 (the loop's own
runs 60). No bench, row or limit changed. The README's wall time stays that of the run that
made it; a run on this machine takes well over the 60 minutes that the project aims for.
