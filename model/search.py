"""Band search and lock detector, as the logic runs them"""
import math

import numpy as np

from .loop import Loop

SYNC_CYCLES = 2                    # the reset synchroniser
START_CYCLES = 64                  # PDB high before the search
WAIT_CYCLES = 8                    # after each band switch
COUNT_CYCLES = 64                  # the counting window
ALIGN_CYCLES = 5                   # divider reset between the search and the close
HOLDOFF_CYCLES = 2                 # the lock detector's synchroniser, after the close
LOCK_CYCLES = 256                  # within +-1 for this long raises LOCKED
RETRY_CYCLES = 2048                # the logic searches again if LOCKED has not risen by then
SETTLE_TOLERANCE = 0.01            # of a reference period, for the settling figure
TARGETS = np.linspace(800e6, 1000e6, 9)


def edges_between(phase_a, phase_b, n_div):
    """Rising edges of the divided clock while the ring's phase (cycles) goes from phase_a to
    phase_b: DIV rises at n/2, 3n/2, ..."""
    return math.ceil((phase_b - n_div / 2) / n_div) - math.ceil((phase_a - n_div / 2) / n_div)


def band_search(f_bands, f_ref, n_div, phase=0.0):
    """The search with VCTRL held at VMID: binary, MSB first; each trial band runs WAIT_CYCLES,
    then DIV's rising edges are counted over COUNT_CYCLES, and the bit stays if the count is
    under COUNT_CYCLES; one more window counts whichever of the two bands around the target
    (the last kept and the next one up) has no count yet; the band whose count is nearer
    COUNT_CYCLES wins, the upper on a tie, as in the logic. Band 15 counting under
    COUNT_CYCLES ends the search after four windows. The ring's phase (cycles) runs on
    across the windows from `phase`.
    Returns the band, the counts {band: count}, the trials [(band, count)] and the phase."""
    if len(f_bands) != 16 or not all(math.isfinite(f) and f > 0 for f in f_bands):
        raise ValueError("the search needs 16 positive band frequencies")
    period = 1 / f_ref
    counts, trials = {}, []

    def window(band):
        nonlocal phase
        phase += f_bands[band] * WAIT_CYCLES * period
        start = phase
        phase += f_bands[band] * COUNT_CYCLES * period
        count = edges_between(start, phase, n_div)
        counts[band] = count
        trials.append((band, count))
        return count

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        if window(trial) < COUNT_CYCLES:
            code = trial
    if code == 15:
        return 15, counts, trials, phase
    if code + 1 not in counts:
        window(code + 1)
    else:
        window(code)
    band = min((code, code + 1), key=lambda b: (abs(counts[b] - COUNT_CYCLES), -b))
    return band, counts, trials, phase


def run_loop(params, band, code, f_ref, phase, cycles, substeps=16):
    """The loop closed at a REF edge with VCTRL at VMID and the ring's phase (cycles) given;
    returns the REF edges, the running difference of DIV and REF edges at each, and the
    phase errors (DIV minus REF, s)."""
    period = 1 / f_ref
    n = params.n_div
    loop = Loop(params, band=band, pump=code, vctrl=params.vmid_v, substeps=substeps, f_ref=f_ref)
    loop.phase = phase % n
    loop.div_high = loop.phase >= n / 2
    difference, rises, record = 0, 0, []
    for k in range(1, cycles + 1):
        events = loop.ref_edge(k * period)
        rises += sum(1 for _, level in events if level)
        difference = rises - k
        record.append(difference)
    # run on half a period so that the last REF edge has its DIV edge to pair with
    loop.run_until((cycles + 0.5) * period)
    errors = loop.phase_errors()
    return np.array(loop.ref_edges), np.array(record), errors


def locked_at(differences):
    """Index of the REF edge at which LOCKED rises: the running difference has stayed within
    +-1 for LOCK_CYCLES edges in a row. None if it never does."""
    run = 0
    for k, d in enumerate(differences):
        run = run + 1 if abs(d) <= 1 else 0
        if run == LOCK_CYCLES:
            return k
    return None


def settled_at(errors, period):
    """Index after which the phase error stays within SETTLE_TOLERANCE of a period of its final
    value (the mean of the last 32 edges); None if it only settles in that last stretch."""
    errors = np.asarray(errors, float)
    if len(errors) < 64:
        return None
    final = errors[-32:].mean()
    outside = np.nonzero(np.abs(errors - final) > SETTLE_TOLERANCE * period)[0]
    k = 0 if not len(outside) else outside[-1] + 1
    return k if k < len(errors) - 32 else None


def lock_time(params, target, table, settle_s=0.0, phase=0.0, substeps=16):
    """Lock from reset release (s) for a target output frequency, and its parts."""
    n = params.n_div
    f_ref = target / n
    period = 1 / f_ref
    start = SYNC_CYCLES * period + max(START_CYCLES * period, settle_s)
    f_bands = [float(params.f_vco(b, params.vmid_v)) for b in range(16)]
    band, counts, trials, _ = band_search(f_bands, f_ref, n, phase)
    search = len(trials) * (WAIT_CYCLES + COUNT_CYCLES) * period + ALIGN_CYCLES * period

    # The logic releases the divider's reset half a period before the close, and DIV first
    # rises n/2 ring cycles after that.
    close_phase = f_bands[band] * period / 2
    cycles = HOLDOFF_CYCLES + LOCK_CYCLES + 192
    edges, differences, errors = run_loop(params, band, table[band], f_ref, close_phase, cycles, substeps)
    k_lock = locked_at(differences[HOLDOFF_CYCLES:RETRY_CYCLES])
    k_lock = None if k_lock is None else k_lock + HOLDOFF_CYCLES
    k_settle = settled_at(errors[:, 1], period) if len(errors) else None
    result = dict(target=target, f_ref=f_ref, band=band, code=table[band], counts=counts, trials=trials,
                  start_s=start, search_s=search, locked=k_lock is not None, settled=k_settle is not None)
    if k_lock is None or k_settle is None:
        result["lock_s"] = None
        return result
    result["detect_s"] = edges[k_lock]
    result["settle_s"] = errors[k_settle, 0]
    result["lock_s"] = start + search + max(edges[k_lock], errors[k_settle, 0])
    return result


def worst_lock(params, table, settle_s=0.0, targets=TARGETS, phases=(0.0, 0.25, 0.5, 0.75)):
    """Lock time over the targets and starting phases (shares of a divided period): the
    worst case and every run. A run that never locks makes the worst case None."""
    runs = [lock_time(params, t, table, settle_s, p * params.n_div) for t in targets for p in phases]
    if any(r["lock_s"] is None for r in runs):
        return None, runs
    return max(runs, key=lambda r: r["lock_s"]), runs
