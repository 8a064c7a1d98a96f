# ci: the two configurations side by side timed out the ring bench

**What failed.** To use the cores that the main run leaves idle while its three transistor
loops finish, `make test` ran `signoff run signoff/vco.toml` alongside the main run (commit
3d8d7a3, `.ci/run` on a clean clone, stopped by hand). The VCO's twelve ring points took
their share of the cores from the start, so every ring point of the main run ran about 28
minutes instead of 12, and the ring bench at ss, -40 C, 1.71 V reached the sign-off
command's 30 minutes in its noise run and was stopped there. That would have left its rows
unmeasured.

**Cause.** Both runs fill the machine's cores at their start, when the main run is busiest;
the idle cores come only in its last third.

**Fix.** `make test` runs the two configurations one after the other again, and the ring
bench, like the model and loop benches, may take 45 minutes.
