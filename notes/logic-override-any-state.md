# logic: a band override written during a search left the search running

**What failed.** A write to the band override register restarted the sequencer, which
closed the loop on the override's code, but the band search went on counting: at its next
window end it drove its own trial band onto BAND with HOLD low, and LOCKED could rise on a
band other than the one the register read. The override also acted only through the
sequencer's restart, which START ignored, and a write that cleared the override started a
search at once.

**Cause.** The search had no way to be stopped once started, and the sequencer took the
search's band whenever the search offered one, in any state.

**Fix.** A write that sets the override's enable, or changes its code while set, raises
one pulse (`override_take`) that closes the loop on the code from any state: HOLD rises,
the band takes the code, the search stops, and the close waits the full 128 cycles so that
C1 returns to VMID. The sequencer takes a search band only in SEARCH. A write that clears
the enable, or writes the same value again, moves nothing; the next search (after a loss of
lock, a failure to lock or a reference stop) runs as usual.

**Cases.** The logic bench fails any band change with HOLD low as it happens. Its cases
`band_override` (START, then cleared), `override_in_search` (each of the five windows),
`override_in_align`, `override_in_track` and `override_while_locked` check the rule, and
all pass in `signoff sim` of the logic bench on 5010aa8 (unlanded work, not in the history). On copies of the RTL (not kept)
the five `override_in_search` cases fail where the search is never stopped; all but
`override_while_locked` fail where the override acts only while LOCKED; `band_override` and
`override_while_locked` fail where any write to the register acts and clearing it starts a
search. On the RTL of cc68b8b four of the five search cases drive a band with HOLD low,
as the review found.
