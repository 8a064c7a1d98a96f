"""Band search and lock detector, as the logic runs them"""
import math

import numpy as np

from .loop import Loop

SYNC_CYCLES = 2                    # the reset synchroniser
START_CYCLES = 64                  # PDB high before the search
WAIT_CYCLES = 8                    # from a band switch to the first edge a window can count
COUNT_CYCLES = 64                  # the counting window
SAMPLE_CYCLES = 0.5                # the count samples on REF's falling edge
READ_CYCLES = 2.5                  # from that sample to the logic's reading of the count
OPEN_CYCLES = WAIT_CYCLES + SAMPLE_CYCLES
TRIAL_CYCLES = OPEN_CYCLES + COUNT_CYCLES + READ_CYCLES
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


def ring_cycles(f_settled, steps, t_a, t_b, settle=None, start=None, pdb_at=0.0):
    """Ring cycles from t_a to t_b (s): the band's settled frequency, plus each band switch's
    step [(time, frequency before less after)] times the settle residual since it, all times
    one plus the start error since PDB (at pdb_at). Simpson's rule between the curves'
    corners, exact for their straight pieces."""
    corners = {t_a, t_b}
    if settle is not None:
        for when, _ in steps:
            corners.update(t for t in when + settle.t if t_a < t < t_b)
    if start is not None:
        corners.update(t for t in pdb_at + start.t if t_a < t < t_b)
    edges = np.array(sorted(corners))

    def frequency(t):
        f = np.full_like(t, f_settled)
        if settle is not None:
            for when, step in steps:
                f += step * np.where(t >= when, settle(t - when), 0.0)
        if start is not None:
            f *= 1 + start(t - pdb_at)
        return f

    a, b = edges[:-1], edges[1:]
    return float(np.sum((b - a) * (frequency(a) + 4 * frequency((a + b) / 2) + frequency(b)) / 6))


def band_search(f_bands, f_ref, n_div, phase=0.0, settle=None, start=None, since_pdb=None, first_from=0):
    """The search with VCTRL held at VMID: binary, MSB first; each trial band's count opens on
    REF's first falling edge WAIT_CYCLES after the switch, DIV's rising edges are counted over
    COUNT_CYCLES, and the bit stays if the count is under COUNT_CYCLES; the logic reads the
    count READ_CYCLES later and switches to the next trial. One more window counts whichever
    of the two bands around the target (the last kept and the next one up) has no count yet;
    the band whose count is nearer COUNT_CYCLES wins, the upper on a tie, as in the logic.
    Band 15 counting under COUNT_CYCLES ends the search after four windows. The ring's phase
    (cycles) runs on across the windows from `phase`.
    With `settle` or `start` (Curves) the ring settles after each switch, the first from band
    `first_from`, and after PDB, which rose `since_pdb` (default START_CYCLES) before the first
    switch.
    Returns the band, the counts {band: count}, the trials [(band, count)] and the phase."""
    if len(f_bands) != 16 or not all(math.isfinite(f) and f > 0 for f in f_bands):
        raise ValueError("the search needs 16 positive band frequencies")
    period = 1 / f_ref
    counts, trials = {}, []
    pdb_at = -(START_CYCLES * period if since_pdb is None else since_pdb)
    steps, now = [], 0.0
    last = first_from

    def run(band, cycles):
        nonlocal phase, now
        phase += ring_cycles(f_bands[band], steps, now, now + cycles * period, settle, start, pdb_at)
        now += cycles * period

    def window(band):
        nonlocal last
        steps.append((now, f_bands[last] - f_bands[band]))
        last = band
        run(band, OPEN_CYCLES)
        opened = phase
        run(band, COUNT_CYCLES)
        count = edges_between(opened, phase, n_div)
        run(band, READ_CYCLES)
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


def run_loop(params, band, code, f_ref, phase, cycles, substeps=16, steps=(), pdb_at=None):
    """The loop closed at a REF edge with VCTRL at VMID and the ring's phase (cycles) given,
    still settling from earlier band switches [(time, frequency before less after)] and from
    PDB (times before the close, negative); returns the REF edges, the running difference of
    DIV and REF edges at each, and the phase errors (DIV minus REF, s)."""
    period = 1 / f_ref
    n = params.n_div
    loop = Loop(params, band=band, pump=code, vctrl=params.vmid_v, substeps=substeps, f_ref=f_ref)
    loop.phase = phase % n
    loop.div_high = loop.phase >= n / 2
    if params.vco_settle is not None:
        for when, step in steps:
            loop.add_switch(when, step)
    if pdb_at is not None:
        loop.started(pdb_at)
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
    band, counts, trials, _ = band_search(f_bands, f_ref, n, phase, params.vco_settle, params.vco_start)
    search = len(trials) * TRIAL_CYCLES * period + ALIGN_CYCLES * period

    # The band switches the search made and the close's own, timed from the close; the search
    # starts from the reset's band 0, START_CYCLES after PDB
    bands = [0] + [b for b, _ in trials] + [band]
    switched = [k * TRIAL_CYCLES * period - search for k in range(len(bands) - 1)]
    steps = [(t, f_bands[a] - f_bands[b]) for t, a, b in zip(switched, bands, bands[1:]) if a != b]

    # The logic releases the divider's reset half a period before the close, and DIV first
    # rises n/2 ring cycles after that.
    close_phase = f_bands[band] * period / 2
    cycles = HOLDOFF_CYCLES + LOCK_CYCLES + 192
    edges, differences, errors = run_loop(params, band, table[band], f_ref, close_phase, cycles, substeps, steps,
                                          -search - START_CYCLES * period)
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
