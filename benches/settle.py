"""Ring settling after PDB and after band switches"""
import math

import numpy as np

from blocks import ring_blocks, ring_start
from spice import OPTIONS, BenchError, bits, ngspice, read_raw

# the logic's timing, at the faster reference
F_REF = 62.5e6
COUNT_WINDOW = 64                  # a count of the band search, in reference cycles
START_CYCLES = 64                  # PDB to the search's first band change
WAIT_CYCLES = 8                    # band change to the first counted divided edge
FIRST_BAND, FIRST_TRIAL = 0, 8     # the reset's band and the search's first trial
SWITCHES = ((8, 4), (8, 12))       # the search's largest steps after its first trial

# readings
READ_CYCLES = 16                   # ring cycles a reading spans: one divided period
SETTLED_CYCLES = 32                # ring cycles the settled reading spans, at the end of a hold
CURVE_CYCLES = 8                   # ring cycles a point of a model curve spans
GATE = 0.1                         # V below zero that arms the next rising crossing

# runs
V_MID = 0.70
STEP = 40e-12                      # 25 steps a cycle at 1 GHz: every figure is read against a run at the same step
EDGE = 100e-12                     # rise and fall of the logic's outputs
T_PDB = 1e-9
T_HOLD = 80e-9                     # from the operating point to a switch: the ring settles from its own start
T_AFTER = 160e-9                   # a switch run's length after the switch
T_MARGIN = 20e-9                   # run on past a reading's centre


def ring_edges(t, x, gate=GATE):
    """Rising zero crossings of the ring's differential output, linearly interpolated. A
    crossing counts only once the output has gone under -gate since the last one, so that a
    ring that is not running gives no edges."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2:
        raise BenchError("a waveform needs time and value rows of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise BenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("a waveform's time does not rise")
    up = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    low = np.nonzero(x < -gate)[0]
    kept, last = [], -1
    for i in up:
        k = np.searchsorted(low, last, side="right")
        if k < len(low) and low[k] <= i:
            kept.append(i)
            last = i
    i = np.array(kept, int)
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def frequency_at(edges, at, cycles=READ_CYCLES):
    """Mean frequency over the `cycles` whole periods whose middle is nearest the time `at`."""
    edges = np.asarray(edges, float)
    if len(edges) < cycles + 1:
        raise BenchError(f"the ring made {max(len(edges) - 1, 0)} cycles, not {cycles}")
    middles = (edges[:-cycles] + edges[cycles:]) / 2
    first = int(np.argmin(np.abs(middles - at)))
    if abs(middles[first] - at) > (edges[first + cycles] - edges[first]) / cycles:
        raise BenchError(f"the ring has no {cycles} cycles around {at * 1e9:.1f} ns")
    return cycles / (edges[first + cycles] - edges[first])


def settled_before(edges, t_end, cycles=SETTLED_CYCLES):
    """Mean frequency over the last `cycles` whole periods before t_end."""
    before = edges[edges <= t_end]
    if len(before) < cycles + 1:
        raise BenchError(f"the ring made {max(len(before) - 1, 0)} cycles before {t_end * 1e9:.1f} ns, not {cycles}")
    return cycles / (before[-1] - before[-1 - cycles])


def windows(edges, t_from, cycles=CURVE_CYCLES):
    """Consecutive readings of `cycles` periods from the first edge after t_from: (centres, Hz)."""
    after = edges[edges >= t_from]
    count = (len(after) - 1) // cycles
    if count < 1:
        raise BenchError(f"the ring made under {cycles} cycles after {t_from * 1e9:.1f} ns")
    starts, ends = after[0:count * cycles:cycles], after[cycles:count * cycles + 1:cycles]
    return (starts + ends) / 2, cycles / (ends - starts)


def count_pct(f, f_settled):
    """A frequency error as a share of one count of COUNT_WINDOW, in %."""
    return 100 * COUNT_WINDOW * (f / f_settled - 1)


def settle_curve(edges, t_switch, f_before, f_after, t_end=math.inf):
    """The residual of a band switch against time since it: the frequency less its settled
    value, as a share of the switch's step, 1 at the switch."""
    if not abs(f_before - f_after) > 1e-6 * f_after:
        raise BenchError(f"a switch from {f_before / 1e6:.2f} to {f_after / 1e6:.2f} MHz has no step to share")
    centres, f = windows(edges[edges <= t_end], t_switch)
    return {"t_s": [0.0] + (centres - t_switch).tolist(),
            "residual": [1.0] + ((f - f_after) / (f_before - f_after)).tolist()}


def start_curve(edges, t_pdb, f_settled):
    """The frequency error against time since PDB rose, as a share of the settled frequency:
    -1 until the ring's first edge."""
    first = edges[edges > t_pdb]
    if not len(first):
        raise BenchError(f"the ring never started after PDB rose at {t_pdb * 1e9:.1f} ns")
    centres, f = windows(edges, first[0])
    return {"t_s": [0.0, float(first[0] - t_pdb)] + (centres - t_pdb).tolist(),
            "error": [-1.0, -1.0] + np.maximum(f / f_settled - 1, -1.0).tolist()}


def stop_time(t_stop, step):
    # The PWL corners put ngspice's steps half a step off the grid that they start on, and a
    # stop a rounding error past a step ends the run with "timestep too small": stop a
    # quarter step past a whole number of steps.
    return (math.ceil(t_stop / step) + 0.25) * step


def deck(corner, tag, before, after, t_switch, t_stop, pdb_at=None, step=STEP):
    """The VCO with its real loads as the ring bench places them, VCTRL at VMID, the divider
    held in reset. The band pins step from `before` to `after` at t_switch; with pdb_at, PDB
    is low at the operating point and rises then."""
    v = corner.vdd
    lines = [f"* sicring ring settling {tag}, corner {corner.name}", corner.includes(), OPTIONS,
             f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vctrl VCTRL 0 {V_MID}", "vrst RSTB 0 0"]
    if pdb_at is None:
        lines.append(f"vpdb PDB 0 {v}")
    else:
        lines.append(f"vpdb PDB 0 PWL(0 0 {pdb_at:.6e} 0 {pdb_at + EDGE:.6e} {v} 1 {v})")
    for i, (a, b) in enumerate(zip(bits(before), bits(after))):
        if a == b:
            lines.append(f"vb{i} B{i} 0 {v * a}")
        else:
            lines.append(f"vb{i} B{i} 0 PWL(0 {v * a} {t_switch:.6e} {v * a} {t_switch + EDGE:.6e} {v * b} 1 {v * b})")
    lines += ring_blocks(corner.netlist)
    lines += ["* the lanes: four 40 fF serializer inputs per side", "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* start the ring", *ring_start(), ".control", "set filetype=binary", "save v(rp) v(rn)",
              f"tran {step:.3e} {stop_time(t_stop, step):.6e} 0 {step:.3e}", f"write {tag}.raw v(rp) v(rn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_edges(corner, tag, before, after, t_switch, t_stop, pdb_at=None):
    ngspice(corner.work, tag, deck(corner, tag, before, after, t_switch, t_stop, pdb_at))
    raw = read_raw(corner.work / f"{tag}.raw")
    return ring_edges(raw["time"], raw["v(rp)"] - raw["v(rn)"])


def measure_switch(corner, before, after, f_ref=F_REF, tag=None):
    """A band switch from a settled band: the settled frequencies before and after (Hz), the
    frequency when the count window opens, its error in % of a count, and the residual curve."""
    tag = tag or f"settle_{before}_{after}"
    t_open = T_HOLD + WAIT_CYCLES / f_ref
    t_stop = T_HOLD + T_AFTER
    edges = run_edges(corner, tag, before, after, T_HOLD, t_stop)
    try:
        f_before = settled_before(edges, T_HOLD)
        f_after = settled_before(edges, t_stop)
        f_open = frequency_at(edges, t_open)
        curve = settle_curve(edges, T_HOLD, f_before, f_after)
    except BenchError as error:
        raise BenchError(f"band {before} to {after}: {error}") from None
    return dict(before=before, after=after, f_before=f_before, f_settled=f_after, f_open=f_open,
                pct=count_pct(f_open, f_after), curve=curve)


def start_run(corner, band=FIRST_TRIAL, f_ref=F_REF, switch=True, tag="settle_start"):
    """PDB rising at the reset's band, which changes to `band` START_CYCLES later as the
    search's first trial does, or with switch=False at `band` throughout, until the first
    count window has opened: the ring's edges."""
    t_switch = T_PDB + START_CYCLES / f_ref
    t_open = t_switch + WAIT_CYCLES / f_ref
    before = FIRST_BAND if switch else band
    edges = run_edges(corner, tag, before, band, t_switch, t_open + T_MARGIN, pdb_at=T_PDB)
    return dict(before=before, after=band, t_open=t_open, edges=edges)


def start_result(run, f_settled):
    """The start run read against its band's settled frequency f_settled (Hz), from a run at
    the same step: the frequency when the first count window opens, its error in % of a
    count, and the start error curve."""
    try:
        f_open = frequency_at(run["edges"], run["t_open"])
        curve = start_curve(run["edges"], T_PDB, f_settled)
    except BenchError as error:
        raise BenchError(f"start after PDB: {error}") from None
    return dict(before=run["before"], after=run["after"], f_settled=f_settled, f_open=f_open,
                pct=count_pct(f_open, f_settled), curve=curve)


def start_settling(corner, submit=None, f_ref=F_REF, switch=True):
    """Start the runs of the search's largest band switches and of its first window after PDB;
    `submit` (a pool's) runs them side by side. finish_settling reads them."""
    run = submit or (lambda f, *a: _Done(f(*a)))
    return dict(switches=[run(measure_switch, corner, a, b, f_ref) for a, b in SWITCHES],
                start=run(start_run, corner, FIRST_TRIAL, f_ref, switch))


def finish_settling(runs):
    """The switch results, the start result, settle_pct (the worst error in % of a count) and
    the residual curve of the switch that settles worst."""
    switches = [p.result() for p in runs["switches"]]
    f_first = [s["f_before"] for s in switches if s["before"] == FIRST_TRIAL]
    if not f_first:
        raise BenchError(f"no switch starts from band {FIRST_TRIAL}, so its settled frequency is unknown")
    start = start_result(runs["start"].result(), float(np.mean(f_first)))
    worst = max(switches, key=lambda r: abs(r["pct"]))
    return dict(switches=switches, start=start, settle_pct=max(abs(worst["pct"]), abs(start["pct"])),
                settle_curve=worst["curve"], start_curve=start["curve"])


def measure_settling(corner, f_ref=F_REF, switch=True):
    return finish_settling(start_settling(corner, None, f_ref, switch))


class _Done:
    """A result that is there at once, read as a pool's future is."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value
