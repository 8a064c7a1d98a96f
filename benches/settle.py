"""Ring settling after PDB and after band switches"""
import math

import numpy as np

import pump
from blocks import VCO, place, ring_start
from spice import NODESET_OPTIONS, OPTIONS, BenchError, bits, ngspice, read_raw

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
STEP = 50e-12                      # 20 steps a cycle at 1 GHz: every figure is read against a run at the same step
EDGE = 100e-12                     # rise and fall of the logic's outputs
T_PDB = 1e-9
T_HOLD = 80e-9                     # from the operating point to a switch: the ring settles from its own start
# The decks run to the end of the slower reference's window that they serve: the first count
# after PDB closes 136.5 cycles of 50 MHz later (2.73 us), a switch's 72.5 cycles later (1.45 us).
T_START_RUN = 2.9e-6
T_AFTER = 1.5e-6

# The model reads the start and switch curves to the end of its slowest lock, about 18 us after
# PDB at 50 MHz. Each curve goes on past its run by an exponential toward its settled value,
# fitted to the run's last microsecond, and the fit must follow that microsecond within a tenth
# of a quarter count.
TAIL_SPAN = 1e-6
TAIL_REACH = 40e-6
TAIL_LIMIT = 0.1 * 0.25 / COUNT_WINDOW
TAUS = np.geomspace(10e-9, 100e-6, 400)

# the pump holds VCP on VMID through its HOLD buffer, with UP and DN low
HOLD_DRIVEN = ("PDB", "RSTB", "B0", "B1", "B2", "B3", "HOLD", "UP", "UPB", "DN", "DNB", "P0", "P1", "P2", "P3")
HOLD_SKIP = ("up", "upb", "dn", "dnb")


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


def fit_tail(t, values, t_end, scale=1.0):
    """An exponential amplitude exp(-(t - t_end) / tau) toward 0 fitted to the points within
    TAIL_SPAN of t_end, by least squares over a grid of tau. `scale` turns the values into a
    share of the settled frequency for the bound. Returns (amplitude, tau_s, rms error as a
    share of the settled frequency)."""
    t, values = np.asarray(t, float), np.asarray(values, float)
    last = t >= t_end - TAIL_SPAN
    if np.count_nonzero(last) < 8:
        raise BenchError(f"under 8 readings in the last {TAIL_SPAN * 1e6:.1f} us to fit a tail to")
    x, y = t[last] - t_end, values[last]
    best = None
    for tau in TAUS:
        shape = np.exp(-x / tau)
        amplitude = float(shape @ y / (shape @ shape))
        error = float(np.sqrt(np.mean((y - amplitude * shape) ** 2)))
        if best is None or error < best[2]:
            best = (amplitude, float(tau), error)
    amplitude, tau, error = best
    return amplitude, tau, error * abs(scale)


def with_tail(curve, key, t_end, scale, what):
    """The curve with its fitted tail, which must follow the run within TAIL_LIMIT."""
    amplitude, tau, error = fit_tail(curve["t_s"], curve[key], t_end, scale)
    print(f"* {what}: tail {amplitude * abs(scale) * 100:+.4f} % of the settled frequency at the run's end, "
          f"tau {tau * 1e9:.0f} ns, fitted within {error * 100:.4f} % rms over the last {TAIL_SPAN * 1e6:.1f} us "
          f"(bound {TAIL_LIMIT * 100:.4f} %)", flush=True)
    if error > TAIL_LIMIT:
        raise BenchError(f"{what}: the tail fit misses the run's last {TAIL_SPAN * 1e6:.1f} us by {error * 100:.4f} % "
                         f"of the settled frequency rms, over {TAIL_LIMIT * 100:.4f} %")
    return dict(curve, tail={"amplitude": amplitude, "tau_s": tau, "reach_s": TAIL_REACH, "fit_error": error})


def stop_time(t_stop, step):
    # The PWL corners put ngspice's steps half a step off the grid that they start on, and a
    # stop a rounding error past a step ends the run with "timestep too small": stop a
    # quarter step past a whole number of steps.
    return (math.ceil(t_stop / step) + 0.25) * step


def hold_path(corner, code):
    """The VCO with its real loads as the ring bench places them, and the pump with HOLD high
    driving VCP to VMID into the loop filter, which drives VCTRL. The divider is held in reset;
    UP and DN are low and the code bits are `code`."""
    v = corner.vdd
    _, count = pump.pump_codes(corner)
    lines = [f"vhold HOLD 0 {v}", "vup UP 0 0", f"vupb UPB 0 {v}", "vdn DN 0 0", f"vdnb DNB 0 {v}"]
    lines += [f"vp{i} P{i} 0 {v * bit}" for i, bit in enumerate(bits(code, count))]
    lines += place(["xbias", *VCO, "xdiv", "xbuf", "xcp", "xlf"], corner.netlist,
                   nets={("xvco", "OUTP"): "RP", ("xvco", "OUTN"): "RN", ("xdiv", "RSTB"): "RSTB"},
                   supply={name: "VDDV" for name in VCO}, driven=HOLD_DRIVEN)
    return lines


def deck(corner, tag, before, after, t_switch, t_stop, code, pdb_at=None, reference=None, step=STEP):
    """The VCO on the HOLD path, from its operating point: the band pins step from `before`
    to `after` at t_switch. With pdb_at, PDB is low at the operating point (the bias block off,
    the filter as the pump leaves it powered down) and rises then; without, PDB is high and the
    operating point starts from the pump's own (`reference`), which a first op checks."""
    v = corner.vdd
    lines = [f"* sicring ring settling {tag}, corner {corner.name}", corner.includes(),
             OPTIONS if reference is None else NODESET_OPTIONS,
             f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", "vrst RSTB 0 0"]
    if pdb_at is None:
        lines.append(f"vpdb PDB 0 {v}")
    else:
        lines.append(f"vpdb PDB 0 PWL(0 0 {pdb_at:.6e} 0 {pdb_at + EDGE:.6e} {v} 1 {v})")
    for i, (a, b) in enumerate(zip(bits(before), bits(after))):
        if a == b:
            lines.append(f"vb{i} B{i} 0 {v * a}")
        else:
            lines.append(f"vb{i} B{i} 0 PWL(0 {v * a} {t_switch:.6e} {v * a} {t_switch + EDGE:.6e} {v * b} 1 {v * b})")
    lines += hold_path(corner, code)
    lines += ["* the lanes: four 40 fF serializer inputs per side", "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* start the ring", *ring_start()]
    if reference is not None:
        lines += pump.nodesets(reference, skip=HOLD_SKIP)
    saved = "v(rp) v(rn) v(vmid) v(vctrl) v(xlf.n1) v(pbg) v(ntail) v(vbp)"
    control = [".control", "set filetype=binary"]
    if reference is not None:
        control += ["op", f"write {tag}_op.raw"]
    control += [f"save {saved}", f"tran {step:.3e} {stop_time(t_stop, step):.6e} 0 {step:.3e}",
                f"write {tag}.raw {saved}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_edges(corner, tag, before, after, t_switch, t_stop, code, pdb_at=None, reference=None):
    """Run a settling deck; the ring's edges and its raw vectors."""
    ngspice(corner.work, tag, deck(corner, tag, before, after, t_switch, t_stop, code, pdb_at, reference))
    if reference is not None:
        pump.pump_landed(read_raw(corner.work / f"{tag}_op.raw"), reference, f"settling run {tag}", skip=HOLD_SKIP)
    raw = read_raw(corner.work / f"{tag}.raw")
    return ring_edges(raw["time"], raw["v(rp)"] - raw["v(rn)"]), raw


def table_code(band):
    from model import pumptable
    try:
        return pumptable.read_table()[band]
    except (FileNotFoundError, KeyError, IndexError) as error:
        raise BenchError(f"the pump table gives no code for band {band}: {error}") from None


def pump_reference(corner):
    """The pump's own operating point with HOLD high at the first trial's code."""
    return pump.pump_reference(corner, "settle_pump_op", table_code(FIRST_TRIAL), hold=True, vcp=None)


def hold_run(corner, band, reference, tag=None):
    """A band held from the operating point: its settled frequency (Hz)."""
    tag = tag or f"settle_hold_{band}"
    edges, _ = run_edges(corner, tag, band, band, T_HOLD, T_HOLD, table_code(FIRST_TRIAL), reference=reference)
    try:
        return settled_before(edges, T_HOLD)
    except BenchError as error:
        raise BenchError(f"band {band} held: {error}") from None


def measure_switch(corner, before, after, reference, f_ref=F_REF, tag=None):
    """A band switch from a settled band: the settled frequencies before and after (Hz), the
    latter from a hold of the new band, the frequency when the count window opens, its error
    in % of a count, and the residual curve to T_AFTER with its fitted tail."""
    tag = tag or f"settle_{before}_{after}"
    t_open = T_HOLD + WAIT_CYCLES / f_ref
    t_stop = T_HOLD + T_AFTER
    edges, _ = run_edges(corner, tag, before, after, T_HOLD, t_stop, table_code(FIRST_TRIAL), reference=reference)
    f_after = hold_run(corner, after, reference)
    what = f"band {before} to {after}"
    try:
        f_before = settled_before(edges, T_HOLD)
        f_end = settled_before(edges, t_stop)
        f_open = frequency_at(edges, t_open)
        curve = settle_curve(edges, T_HOLD, f_before, f_after)
        curve = with_tail(curve, "residual", t_stop - T_HOLD, (f_before - f_after) / f_after, what)
    except BenchError as error:
        raise BenchError(f"{what}: {error}") from None
    return dict(before=before, after=after, f_before=f_before, f_settled=f_after, f_end=f_end, f_open=f_open,
                pct=count_pct(f_open, f_after), curve=curve)


def start_run(corner, f_ref=F_REF, tag="settle_start"):
    """PDB rising at the reset's band, which changes to the first trial's START_CYCLES later, as
    the logic does, to T_START_RUN after PDB: the ring's edges, the switch's and the first count
    window's times, and VMID, VCTRL and C1 at the operating point, when the window opens and at
    the run's end."""
    t_switch = T_PDB + START_CYCLES / f_ref
    t_open = t_switch + WAIT_CYCLES / f_ref
    edges, raw = run_edges(corner, tag, FIRST_BAND, FIRST_TRIAL, t_switch, T_PDB + T_START_RUN,
                           table_code(FIRST_TRIAL), pdb_at=T_PDB)
    t = raw["time"]
    lines = {name: (float(raw[f"v({name})"][0]), float(np.interp(t_open, t, raw[f"v({name})"])),
                    float(raw[f"v({name})"][-1])) for name in ("vmid", "vctrl", "xlf.n1", "pbg", "ntail", "vbp")}
    return dict(before=FIRST_BAND, after=FIRST_TRIAL, t_switch=t_switch, t_open=t_open, edges=edges, lines=lines)


def model_start_curve(run, f_first, f_reset, settle):
    """The start error as the model's search reads it. The model adds the reset band's switch
    itself, as the worst switch's residual times its step, at the time that each reference
    puts it; here that switch is taken out again at the run's own time, so that at the run's
    reference the model's frequency is the measured one."""
    from model.params import ParamError, curve
    try:
        residual = curve(settle, "residual", "the worst switch's residual")
    except ParamError as error:
        raise BenchError(str(error)) from None
    edges = run["edges"]
    first = edges[edges > T_PDB]
    if not len(first):
        raise BenchError(f"the ring never started after PDB rose at {T_PDB * 1e9:.1f} ns")
    centres, f = windows(edges, first[0])
    since = centres - run["t_switch"]
    settled = np.where(since >= 0, f_first + (f_reset - f_first) * residual(np.maximum(since, 0.0)), f_reset)
    return {"t_s": [0.0, float(first[0] - T_PDB)] + (centres - T_PDB).tolist(),
            "error": [-1.0, -1.0] + np.maximum(f / settled - 1, -1.0).tolist()}


def start_result(run, f_first, f_reset, settle):
    """The start run read against the first trial's settled frequency f_first (Hz), from a hold
    at the same step: the frequency when the first count window opens and its error in % of a
    count, and the model's start curve with its fitted tail."""
    what = "start after PDB"
    try:
        f_open = frequency_at(run["edges"], run["t_open"])
        curve = with_tail(model_start_curve(run, f_first, f_reset, settle), "error", T_START_RUN, 1.0, what)
    except BenchError as error:
        raise BenchError(f"{what}: {error}") from None
    return dict(before=run["before"], after=run["after"], f_settled=f_first, f_reset=f_reset, f_open=f_open,
                pct=count_pct(f_open, f_first), curve=curve, lines=run["lines"])


def start_settling(corner, submit=None, f_ref=F_REF):
    """Start the runs of the search's largest band switches, of the reset band held, and of the
    start after PDB; `submit` (a pool's) runs them side by side. finish_settling reads them."""
    run = submit or (lambda f, *a: _Done(f(*a)))
    reference = pump_reference(corner)
    return dict(switches=[run(measure_switch, corner, a, b, reference, f_ref) for a, b in SWITCHES],
                reset=run(hold_run, corner, FIRST_BAND, reference), start=run(start_run, corner, f_ref))


def finish_settling(runs):
    """The switch results, the start result, settle_pct (the worst error in % of a count) and
    the residual curve of the switch that settles worst, which the model uses for every switch."""
    switches = [p.result() for p in runs["switches"]]
    f_first = [s["f_before"] for s in switches if s["before"] == FIRST_TRIAL]
    if not f_first:
        raise BenchError(f"no switch starts from band {FIRST_TRIAL}, so its settled frequency is unknown")
    worst = max(switches, key=lambda r: abs(r["pct"]))
    start = start_result(runs["start"].result(), float(np.mean(f_first)), runs["reset"].result(), worst["curve"])
    return dict(switches=switches, start=start, settle_pct=max(abs(worst["pct"]), abs(start["pct"])),
                settle_curve=worst["curve"], start_curve=start["curve"])


def measure_settling(corner, f_ref=F_REF):
    return finish_settling(start_settling(corner, None, f_ref))


class _Done:
    """A result that is there at once, read as a pool's future is."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value
