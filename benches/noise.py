"""Noise measurements for the loop model"""
import math
import time

import numpy as np

from blocks import inner_node, ring_blocks, ring_start, vco_devices
from spice import BenchError, OPTIONS, bits, crossings, ngspice, read_raw

# KLU breaks .noise, so the noise decks solve with the default sparse solver.
NOISE_OPTIONS = OPTIONS.replace(" klu", "")

Q_KICK = 1e-15                     # charge of one ISF kick
KICK_WIDTH = 5e-12                 # sigma of the Gaussian kick
KICK_NODES = ("xvco.o1p", "xvco.o2p", "rp")
KICKS_PER_NODE = 7
KICK_SPACING = 3                   # ring cycles from one kick to the next
KICK_SETTLE = 1                    # edges left out after a kick while the ring recovers
ISF_STEPS = 200                    # time steps a ring cycle
# The bias lines drift the ring by 0.3 % over the first 70 ns after the operating point
# (notes/ring-start-settling.md), so the ISF and DC runs start their kicks and windows later.
ISF_SETTLE = 80e-9
FREQ_CYCLES = 12                   # twin cycles that set the kicks' period
ISF_START = 7                      # the sensitivity run's ring settles over the cycles before this
T_SETTLE = 25e-9                   # the ring's start from its balanced operating point, and its servos' settling

# DC check of the ISF's mean: a current pushed into and pulled from each kicked node in turn.
# The two means must agree to a fifth of the ISF's rms, because the mean sits near zero.
DC_CURRENT = 10e-6
DC_CYCLES = 8                      # cycles a window, and between windows
DC_SKIP = 3                        # the period follows a current within two cycles
DC_STEPS = 100
DC_TOLERANCE = 0.2

PHASES = 12                        # bias points of the frozen cycle
BIAS_PHASES = (0, 4, 8)            # the slow bias nodes vary little over the cycle
RING_NODES = ("xvco.o1p", "xvco.o1n", "xvco.o2p", "xvco.o2n", "rp", "rn")
TAIL_NODES = ("xvco.x1.t", "xvco.x2.t", "xvco.x3.t")
BIAS_NODES = ("ibvco", "vbp", "xvco.vtri")
NOISE_SWEEP = (4, 1e3, 1e9)        # points a decade, start, stop

# The ring's control lines: the bank gate line and the triode gate line. Each is a servo's
# output, so its sensitivity is taken with the line forced by a source and stepped, and its
# noise as an open-circuit voltage with the servos running.
CONTROL_NODES = ("vbp", "xvco.vtri")
CONTROL_STEP = 2e-3                # volts
# Instances of the level control and the triode line inside the VCO; every other device's
# noise on the control lines counts as the VCO's bias and band bank.
LEVEL_DEVICES = ("xlt", "xlg", "xlp", "xln", "xrdeg", "xrt", "xsvt", "xtn")

# Sensitivity run: each control line stepped in turn, then a small current pulled from two
# tails, 3 % of a tail's. The second cell's tail is taken as the first's: both cells drive
# one delay cell, the third drives the loads too.
STEPS = (("vbp", CONTROL_STEP), ("xvco.vtri", CONTROL_STEP), (TAIL_NODES[0], 10e-6), (TAIL_NODES[2], 10e-6))
STEP_CYCLES = 14
STEP_SKIP = 7                      # the ring takes six or seven cycles to follow a bias step
SENS_STEPS = 50
DIV_CYCLES = 40                    # the divider's run after the steps: its first edges and slews

DIV_NODES = (("xdiv.aa", "xdiv.ab"), ("xdiv.ck", "xdiv.ckb"), ("xdiv.d2", "xdiv.d2b"), ("xdiv.d4", "xdiv.d4b"),
             ("xdiv.d8", "xdiv.d8b"), ("xdiv.d16", "xdiv.d16b"), ("xdiv.cb", None), ("xdiv.cc", None),
             ("xdiv.dn", None), ("xdiv.de", None), ("div", None))


def node_name(node):
    return node.replace(".", "_")


def net(corner, node):
    """The node as the corner's netlist names it (a flat extraction joins the levels under
    the VCO with underscores); results keep the schematic's names."""
    return inner_node(corner.netlist, node)


def ring_circuit(corner, band, vctrl, rstb, held=False):
    """The VCO with its real loads, fed by the bias block, as the ring bench has it. A ring
    `held` at a point of its cycle leaves DIV without the PFD's flip-flop: with DIV still, the
    flip-flop's latch has no operating point that source stepping finds, and DIV's load does
    not reach the ring."""
    v = corner.vdd
    lines = [f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vpdb PDB 0 {v}",
             f"vctrl VCTRL 0 dc {vctrl} ac 1", f"vrst RSTB 0 {rstb}"]
    lines += [f"vb{i} B{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(band))]
    lines += ring_blocks(corner.netlist, bare=("DIV",) if held else ())
    lines += ["* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f"]
    return lines


# --------------------------------------------------------------------------- edge fits

def edge_fit(times, kicks=(), windows=(), skip=0, decay=False, order=3):
    """Fit rising-edge times t_n (n = 0, 1, ...) as a slow polynomial drift plus:
    a lasting offset from each kick (the edge index it acts from), with, if `decay`, a
    transient after it that falls by a common ratio a cycle (the ratio is searched); and
    for each window (start, stop) of edge indices a change of period inside it, the phase
    it gains kept after it, and an offset at each of its ends. Edges within `skip` cycles after a kick or a window boundary
    are left out. Returns the kicks' offsets (s), the windows' period changes (s), the
    period (s) and the rms residual (s)."""
    t = np.asarray(times, dtype=float)
    if t.ndim != 1 or len(t) < order + 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise BenchError("edge fit: too few edges, or edges not rising in time")
    kicks, windows = [int(k) for k in kicks], [(int(a), int(b)) for a, b in windows]
    marks = sorted(kicks + [e for w in windows for e in w])
    if (any(b <= a for a, b in zip(marks, marks[1:])) or kicks != sorted(kicks) or (marks and (marks[0] < 1 or marks[-1] > len(t) - 2))
            or any(b <= a + skip + 1 for a, b in windows)):
        raise BenchError("edge fit: kicks or windows overlap or fall outside the edges")
    n = np.arange(len(t), dtype=float)
    keep = np.ones(len(t), bool)
    for e in marks:
        keep[e:e + skip] = False
    scale = max(len(t) - 1, 1)
    base = [(n / scale) ** k for k in range(order + 1)]
    base += [(n >= k).astype(float) for k in kicks]
    for a, b in windows:
        base += [np.clip(n - a, 0.0, b - a), (n >= a).astype(float), (n >= b).astype(float)]

    def solve(ratio):
        columns = base + ([np.where(n >= k, ratio ** np.clip(n - k, 0, None), 0.0) for k in kicks] if ratio else [])
        a = np.column_stack(columns)[keep]
        if a.shape[0] <= a.shape[1] + 1:
            raise BenchError("edge fit: more unknowns than edges")
        coef, *_ = np.linalg.lstsq(a, t[keep], rcond=None)
        return coef, float(np.sqrt(np.mean((t[keep] - a @ coef) ** 2)))

    if decay and kicks:
        coef, rms = min((solve(r) for r in np.linspace(0.05, 0.8, 16)), key=lambda item: item[1])
    else:
        coef, rms = solve(None)
    offsets = coef[order + 1:order + 1 + len(kicks)]
    changes = coef[order + 1 + len(kicks):order + 1 + len(kicks) + 3 * len(windows):3]
    return np.array(offsets), np.array(changes), coef[1] / scale, rms


def phase_of(t_event, edges):
    """Phase (cycles, 0 to 1) of an instant after the rising edge before it, and that edge's index."""
    k = np.searchsorted(edges, t_event) - 1
    if k < 0 or k + 1 >= len(edges):
        raise BenchError("an event falls outside the measured edges")
    return (t_event - edges[k]) / (edges[k + 1] - edges[k]), int(k)


def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at phases (cycles);
    returns a callable."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    if len(phase) != len(values) or len(phase) < 2 * harmonics + 2:
        raise BenchError("Fourier fit: too few samples")

    def basis(p):
        p = np.atleast_1d(p)
        cols = [np.ones_like(p)]
        for h in range(1, harmonics + 1):
            cols += [np.cos(2 * np.pi * h * p), np.sin(2 * np.pi * h * p)]
        return np.column_stack(cols)

    coef, *_ = np.linalg.lstsq(basis(phase), values, rcond=None)
    return lambda p: basis(p) @ coef


# --------------------------------------------------------------------------- ISF run

def edge_train(edges, what, count=2):
    """Rising-edge times as a checked array: finite, rising and at least `count` of them."""
    try:
        t = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: the edges are not numbers") from None
    if t.ndim != 1 or len(t) < count:
        raise BenchError(f"{what}: {t.size} edges, {count} or more needed")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise BenchError(f"{what}: the edges are not finite and rising in time")
    return t


def kick_plan(twin_edges, t_from=ISF_SETTLE):
    """Kick times, nodes and charges from the twin's edges: its period over FREQ_CYCLES whole
    cycles after t_from, then KICKS_PER_NODE phases over a whole cycle at each node, the
    nodes taking turns, KICK_SPACING cycles apart from the last of those edges on. The sign
    alternates so that both signs are read at every node. Returns the plan and the period."""
    edges = edge_train(twin_edges, "twin run", FREQ_CYCLES + 2)
    first = int(edges.searchsorted(t_from))
    if first + FREQ_CYCLES >= len(edges):
        raise BenchError(f"twin run: fewer than {FREQ_CYCLES} cycles after {t_from * 1e9:.0f} ns")
    period = (edges[first + FREQ_CYCLES] - edges[first]) / FREQ_CYCLES
    t0 = edges[first + FREQ_CYCLES]
    plan = []
    for k in range(KICKS_PER_NODE * len(KICK_NODES)):
        node = KICK_NODES[k % len(KICK_NODES)]
        offset = (k // len(KICK_NODES) + (k % len(KICK_NODES)) / len(KICK_NODES)) / KICKS_PER_NODE
        plan.append((t0 + (k * KICK_SPACING + offset) * period, node, Q_KICK * (-1) ** k))
    return plan, period


def isf_length(f_est):
    """Stop time of the kicked run and its twin: the settling, the frequency cycles, the kicks
    and a margin of a few cycles for an estimate a few percent off."""
    cycles = FREQ_CYCLES + KICKS_PER_NODE * len(KICK_NODES) * KICK_SPACING + 6
    return ISF_SETTLE + 1.05 * cycles / f_est


def kick_shifts(kicked, twin, kick_times, settle=KICK_SETTLE, guard=0.0):
    """Each kick's shift of the edges (s, positive when the kicked edges come later) read from
    the kicked edges minus the twin's, whose drift is common to both. An edge less than
    `guard` before a kick counts as after it, and `settle` edges after a kick are left out
    while the ring recovers; the kick's shift is the change of the mean difference over the
    edges that follow up to the next kick. Returns the shifts, the kicks' phases (cycles
    after the twin's rising edge before them), the twin's mean period and the rms spread of
    the differences around their means (s)."""
    kicked = edge_train(kicked, "kicked run", 4)
    twin = edge_train(twin, "twin run", 4)
    if len(kicked) != len(twin):
        raise BenchError(f"the kicked run has {len(kicked)} edges and its twin {len(twin)}")
    times = np.asarray(kick_times, dtype=float)
    if times.ndim != 1 or not len(times) or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError("the kick times are missing, not finite or not rising")
    period = float(np.mean(np.diff(twin)))
    starts = twin.searchsorted(times - guard)
    if starts[0] < 2 or np.any(np.diff(starts) < settle + 2) or starts[-1] + settle + 2 > len(twin):
        raise BenchError("too few edges before the first kick, between two kicks or after the last")

    # check that the runs keep together
    difference = kicked - twin
    if np.max(np.abs(difference)) > 0.1 * period:
        raise BenchError(f"the kicked run moves {np.max(np.abs(difference)) * 1e12:.1f} ps from its twin: "
                         "another period or a missing edge")
    before = difference[:starts[0]]
    if np.max(np.abs(before)) > 1e-4 * period:
        raise BenchError(f"the kicked run leaves its twin by {np.max(np.abs(before)) * 1e15:.1f} fs before the first kick")

    # read each kick as a change of the mean difference
    levels, spread = [float(np.mean(before))], [before - np.mean(before)]
    for start, stop in zip(starts, list(starts[1:]) + [len(twin)]):
        part = difference[start + settle:stop]
        levels.append(float(np.mean(part)))
        spread.append(part - levels[-1])
    phases = np.array([phase_of(t, twin)[0] % 1.0 for t in times])
    rms = float(np.sqrt(np.mean(np.concatenate(spread) ** 2)))
    return np.diff(levels), phases, period, rms


def isf_summary(phases, gamma, points=64):
    """Mean and rms (rad/C) over a cycle of the ISF fitted to a node's kicks."""
    curve = fourier_fit(phases, gamma, min(3, (len(phases) - 2) // 2))
    values = curve(np.arange(points) / points)
    return float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))


def dc_check(isf_mean, isf_rms, dc_gamma, node):
    """Fail where the ISF's mean at a node and the mean that a DC current implies differ by
    more than DC_TOLERANCE of the ISF's rms there."""
    values = (isf_mean, isf_rms, dc_gamma)
    if not all(isinstance(v, (int, float, np.floating)) and math.isfinite(v) for v in values) or isf_rms <= 0:
        raise BenchError(f"ISF DC check at {node}: no finite figures ({isf_mean}, {isf_rms}, {dc_gamma})")
    if abs(isf_mean - dc_gamma) > DC_TOLERANCE * isf_rms:
        raise BenchError(f"ISF DC check at {node}: the kicks' mean {isf_mean:.3e} rad/C against {dc_gamma:.3e} "
                         f"from a DC current, more than {DC_TOLERANCE:g} of the ISF's rms {isf_rms:.3e} apart")


def smooth_pulses(name, node, pulses, width):
    """A behavioural current source pushing Gaussian charge pulses [(time, charge)] into a node.
    A PWL source would put breakpoints in the run, and the first-order steps that ngspice takes
    after each one shift the ring's phase by more than a kick does."""
    terms = [f"{q / (width * math.sqrt(2 * math.pi)):.6e} * exp(-0.5 * ((time - {t:.6e}) / {width:.3e})^2)"
             for t, q in pulses]
    return f"{name} 0 {node} I = " + " + ".join(terms)


def smooth_steps(name, node, steps, rise):
    """A behavioural current source pulling a current from a node over windows [(on, off, amps)],
    with tanh edges (no breakpoints, as above)."""
    terms = [f"{a / 2:.6e} * (tanh((time - {t0:.6e}) / {rise:.3e}) - tanh((time - {t1:.6e}) / {rise:.3e}))"
             for t0, t1, a in steps]
    return f"{name} {node} 0 I = " + " + ".join(terms)


def isf_deck(corner, band, vctrl, f_est, plan, tag):
    """The running ring with a kick source at each kicked node, or without any (plan None) for
    its twin. Both take the same fixed step and stop time, so that their edges differ by the
    kicks alone."""
    step = 1 / (ISF_STEPS * f_est)
    t_stop = (math.ceil(isf_length(f_est) / step) + 0.5) * step
    lines = [f"* sicring ring ISF {'kicks' if plan else 'twin'} {tag}, corner {corner.name}", corner.includes(), OPTIONS]
    lines += ring_circuit(corner, band, vctrl, 0)
    lines += ["* start the ring", *ring_start()]
    for i, node in enumerate(KICK_NODES if plan else ()):
        lines.append(smooth_pulses(f"bisf{i}", net(corner, node), [(t, q) for t, n, q in plan if n == node], KICK_WIDTH))
    saved = " ".join(f"v({net(corner, n)})" for n in RING_NODES + TAIL_NODES + BIAS_NODES)
    lines += [".control", "set filetype=binary", f"save {saved}",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {tag}.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(corner, band, vctrl, f_est, tag):
    """The running ring with a small current pushed into each kicked node over a window, then
    pulled from it over another, between windows with none."""
    period = 1 / f_est
    step = 1 / (DC_STEPS * f_est)
    windows = []
    for j, (node, amps) in enumerate((n, s * DC_CURRENT) for n in KICK_NODES for s in (1, -1)):
        on = ISF_SETTLE + (2 * j + 1) * DC_CYCLES * period
        windows.append((node, on, on + DC_CYCLES * period, amps))
    t_stop = ISF_SETTLE + (2 * len(windows) + 1) * DC_CYCLES * period + 2 * period
    t_stop = (math.ceil(t_stop / step) + 0.5) * step
    lines = [f"* sicring ring DC current into the kicked nodes {tag}, corner {corner.name}", corner.includes(), OPTIONS]
    lines += ring_circuit(corner, band, vctrl, 0)
    lines += ["* start the ring", *ring_start()]
    for i, node in enumerate(KICK_NODES):
        # pushed into the node, as a kick's charge is
        mine = [(on, off, -amps) for n, on, off, amps in windows if n == node]
        lines.append(smooth_steps(f"bdc{i}", net(corner, node), mine, 50e-12))
    lines += [".control", "set filetype=binary", "save v(rp) v(rn)",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {tag}.raw v(rp) v(rn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def ring_edges(work, tag):
    raw = read_raw(work / f"{tag}.raw")
    return raw, crossings(raw["time"], raw["v(rp)"] - raw["v(rn)"])


def measure_dc(corner, band, vctrl, f_est, tag):
    """The ISF mean (rad/C) that a DC current into each kicked node implies: the change of the
    ring's angular frequency per ampere pushed in, read from the push and the pull."""
    deck, windows = dc_deck(corner, band, vctrl, f_est, tag)
    ngspice(corner.work, tag, deck)
    _, edges = ring_edges(corner.work, tag)
    edges = edges[edges > ISF_SETTLE]
    marks = [(int(edges.searchsorted(on)), int(edges.searchsorted(off))) for _, on, off, _ in windows]
    if len(edges) < (2 * len(windows) + 1) * DC_CYCLES - 4 or any(b >= len(edges) - 2 for _, b in marks):
        raise BenchError(f"DC run {tag}: the ring made only {len(edges)} cycles")
    _, changes, period, rms = edge_fit(edges, windows=marks, skip=DC_SKIP)
    if rms > 1e-12:
        raise BenchError(f"DC run {tag}: edge fit residual {rms * 1e15:.0f} fs")
    shift = {}
    for (node, _, _, amps), change in zip(windows, changes):
        shift.setdefault(node, []).append((amps, -2 * np.pi * change / period ** 2))
    found = {}
    for node, ((i_push, w_push), (i_pull, w_pull)) in shift.items():
        found[node] = dict(push=w_push / i_push, pull=w_pull / i_pull, mean=(w_push - w_pull) / (i_push - i_pull))
    return found, rms


def measure_isf(corner, band, vctrl, f_est, tag, log=print):
    """Kick the running ring and read each kick's phase shift against an unkicked twin run;
    check each node's ISF mean against a DC current into it. Returns the kicks as
    {node: (phases, radians per coulomb)}, the waveforms of one unkicked cycle at PHASES
    points, the ring's frequency, the spread of the kicked edges about their kicks' shifts (s)
    and the DC check's figures."""
    started = time.time()
    twin_tag = f"{tag}_twin"
    ngspice(corner.work, twin_tag, isf_deck(corner, band, vctrl, f_est, None, twin_tag))
    raw, twin = ring_edges(corner.work, twin_tag)
    plan, period = kick_plan(twin)
    ngspice(corner.work, tag, isf_deck(corner, band, vctrl, f_est, plan, tag))
    _, kicked = ring_edges(corner.work, tag)
    isf_seconds = time.time() - started

    # read each kick against the twin's edges
    last = plan[-1][0] + KICK_SPACING * period
    if twin[-1] < last:
        raise BenchError(f"ISF run {tag}: the twin ends {(last - twin[-1]) * 1e9:.2f} ns before the last kick is read")
    first = int(twin.searchsorted(ISF_SETTLE))
    count = int(twin.searchsorted(last)) - first
    shifts, phases, _, spread = kick_shifts(kicked[first:first + count], twin[first:first + count],
                                            [t for t, _, _ in plan], guard=4 * KICK_WIDTH)
    typical = np.sqrt(np.mean(shifts ** 2))
    if spread > 0.05 * typical:
        raise BenchError(f"ISF run {tag}: kicked edges spread {spread * 1e15:.1f} fs about their shifts against "
                         f"kicks of {typical * 1e15:.1f} fs rms")
    gamma = {}
    for (_, node, charge), phase, shift in zip(plan, phases, shifts):
        gamma.setdefault(node, ([], []))
        gamma[node][0].append(phase)
        gamma[node][1].append(-2 * np.pi * shift / period / charge)
    gamma = {n: (np.array(p), np.array(g)) for n, (p, g) in gamma.items()}

    # check each node's mean against a DC current
    started = time.time()
    dc, dc_rms = measure_dc(corner, band, vctrl, 1 / period, f"{tag}_dc")
    dc_seconds = time.time() - started
    checks = {}
    for node in KICK_NODES:
        mean, rms = isf_summary(*gamma[node])
        checks[node] = dict(isf_mean=mean, isf_rms=rms, dc_push=dc[node]["push"], dc_pull=dc[node]["pull"],
                            dc_mean=dc[node]["mean"])
        log(f"* ISF check at band {band}, {node}: kicks' mean {mean:+.3e} rad/C, rms {rms:.3e}; "
            f"DC {DC_CURRENT * 1e6:.0f} uA in {dc[node]['push']:+.3e}, out {dc[node]['pull']:+.3e}, "
            f"mean {dc[node]['mean']:+.3e} (within {DC_TOLERANCE:g} of the rms: "
            f"{'yes' if abs(mean - dc[node]['mean']) <= DC_TOLERANCE * rms else 'no'})")
    log(f"* ISF runs at band {band}: twin and kicks {isf_seconds:.0f} s, DC run {dc_seconds:.0f} s; "
        f"{1e-9 / period:.4f} GHz over the twin's {FREQ_CYCLES} cycles from {ISF_SETTLE * 1e9:.0f} ns, "
        f"kicks {typical * 1e15:.1f} fs rms, spread {spread * 1e15:.2f} fs")
    for node, c in checks.items():
        dc_check(c["isf_mean"], c["isf_rms"], c["dc_mean"], node)

    # sample one unkicked cycle for the frozen-ring runs
    t = raw["time"]
    k0 = first + FREQ_CYCLES // 2
    start, stop = twin[k0], twin[k0 + 1]
    at = start + (stop - start) * np.arange(PHASES) / PHASES
    frozen = {n: np.interp(at, t, raw[f"v({net(corner, n)})"]) for n in RING_NODES + TAIL_NODES + BIAS_NODES}
    return gamma, frozen, 1 / period, spread, checks


# --------------------------------------------------------------------------- sensitivity run

def sensitivity_deck(corner, band, vctrl, f0, held, tag):
    """The ring running with its control lines forced at their running values `held`; each
    line is stepped in turn, then a small current is pulled from each tail node, between
    unstepped windows; then the divider is released and runs."""
    period = 1 / f0
    step = 1 / (SENS_STEPS * f0)
    t0 = T_SETTLE + ISF_START * period
    windows = []
    for j, (node, size) in enumerate(STEPS):
        on = t0 + (2 * j + 1) * STEP_CYCLES * period
        windows.append((node, on, on + STEP_CYCLES * period, size))
    release = t0 + (2 * len(STEPS) + 1) * STEP_CYCLES * period
    t_stop = release + DIV_CYCLES * period
    t_stop = (math.ceil(t_stop / step) + 0.5) * step
    v = corner.vdd
    lines = [f"* sicring ring sensitivity to its control lines and tails {tag}, corner {corner.name}",
             corner.includes(), OPTIONS]
    lines += ring_circuit(corner, band, vctrl, f"PWL(0 0 {release:.6e} 0 {release + 50e-12:.6e} {v})")
    lines += ["* start the ring", *ring_start()]
    for j, (node, on, off, size) in enumerate(windows):
        if node in CONTROL_NODES:
            lines.append(f"bforce{j} {node} 0 V = {held[node]:.6f} + "
                         f"{size / 2:.6e} * (tanh((time - {on:.6e}) / 50p) - tanh((time - {off:.6e}) / 50p))")
        else:
            lines.append(smooth_steps(f"bstep{j}", net(corner, node), [(on, off, size)], 50e-12))
    saved = ["v(rp)", "v(rn)"] + [f"v({a})" if b is None else f"v({a}) v({b})" for a, b in DIV_NODES]
    saved = " ".join(saved)
    lines += [".control", "set filetype=binary", f"save {saved}",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {tag}.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, release


def edge_slews(t, x, level, t_from):
    """Median |dx/dt| at the crossings of the level after t_from, both ways."""
    x = np.asarray(x) - level
    sel = t[:-1] >= t_from
    k = np.nonzero(sel & (np.sign(x[:-1]) != np.sign(x[1:])) & (x[:-1] != 0))[0]
    if not len(k):
        raise BenchError("no edge to read a slew from")
    return float(np.median(np.abs((x[k + 1] - x[k]) / (t[k + 1] - t[k]))))


def measure_sensitivity(corner, band, vctrl, f0, held, tag):
    """The ring's frequency per volt on each control line (Hz/V) and per ampere pulled from
    each tail (Hz/A), its own frequency, and the divider's edge slews (V/s) once it runs."""
    deck, windows, release = sensitivity_deck(corner, band, vctrl, f0, held, tag)
    ngspice(corner.work, tag, deck)
    raw = read_raw(corner.work / f"{tag}.raw")
    t = raw["time"]
    edges = crossings(t, raw["v(rp)"] - raw["v(rn)"])
    edges = edges[(edges > T_SETTLE + ISF_START / f0) & (edges < release)]
    marks = [(int(edges.searchsorted(on)), int(edges.searchsorted(off))) for _, on, off, _ in windows]
    if len(edges) < (2 * len(STEPS) + 1) * STEP_CYCLES - 4 or any(b >= len(edges) - 2 for _, b in marks):
        raise BenchError(f"sensitivity run {tag}: the ring made only {len(edges)} cycles")
    _, changes, period, rms = edge_fit(edges, windows=marks, skip=STEP_SKIP)
    gains = {}
    for (node, _, _, size), change in zip(windows, changes):
        # a line raised or a current pulled from a tail node
        gains[node] = -change / period ** 2 / size
    gains[TAIL_NODES[1]] = gains[TAIL_NODES[0]]
    if rms > 1e-12:
        raise BenchError(f"sensitivity run {tag}: edge fit residual {rms * 1e15:.0f} fs")

    slews = {}
    t_from = release + 3e-9
    late = t >= t_from
    for a, b in DIV_NODES:
        x = raw[f"v({a})"] - (raw[f"v({b})"] if b else 0.0)
        level = 0.0 if b else (x[late].max() + x[late].min()) / 2
        if x[late].max() - x[late].min() < 0.1:
            raise BenchError(f"sensitivity run {tag}: divider node {a} does not switch")
        slews[a] = edge_slews(t, x, level, t_from)
    return gains, 1 / period, slews


# --------------------------------------------------------------------------- frozen ring

def frozen_deck(corner, band, vctrl, frozen, tag):
    """The ring held at each bias point of its cycle by sources on its nodes, its tails and
    its control lines (their values from the running ring); the short-circuit noise current
    of each held ring and tail node, read through a current-controlled source of 1 ohm. At
    the first point, which is the output's crossing, the divider's nodes' total noise as well."""
    forced = RING_NODES + TAIL_NODES + CONTROL_NODES
    lines = [f"* sicring frozen ring noise {tag}, corner {corner.name}", corner.includes(), NOISE_OPTIONS]
    lines += ring_circuit(corner, band, vctrl, 0, held=True)
    for node in forced:
        name = node_name(node)
        lines += [f"vf_{name} {net(corner, node)} 0 dc {frozen[node][0]:.6f}", f"hn_{name} nz_{name} 0 vf_{name} 1"]
    points, sweep = [], NOISE_SWEEP
    lines += [".control", "set filetype=binary"]
    for i in range(PHASES):
        lines += [f"alter vf_{node_name(n)} dc={frozen[n][i]:.6f}" for n in forced]
        for node in RING_NODES + TAIL_NODES:
            file = f"{tag}_{i}_{node_name(node)}.raw"
            lines += [f"noise v(nz_{node_name(node)}) vctrl dec {sweep[0]} {sweep[1]:g} {sweep[2]:g}", "setplot noise1",
                      f"write {file} onoise_spectrum", "destroy all"]
            points.append((i, node, file))
        if i == 0:
            for a, b in DIV_NODES:
                file = f"{tag}_div_{node_name(a)}.raw"
                probe = f"v({a},{b})" if b else f"v({a})"
                lines += [f"noise {probe} vctrl dec {sweep[0]} {sweep[1]:g} 10g", "setplot noise2",
                          f"write {file} onoise_total", "destroy all"]
                points.append((i, "div:" + a, file))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", points


def measure_frozen(corner, band, vctrl, frozen, tag):
    """Spectra (A^2/Hz, one-sided) of every held ring and tail node at each bias point,
    {node: [phase][f]}, and the divider nodes' rms noise (V)."""
    deck, points = frozen_deck(corner, band, vctrl, frozen, tag)
    ngspice(corner.work, tag, deck)
    spectra, divider, f = {}, {}, None
    for i, node, file in points:
        raw = read_raw(corner.work / file)
        if node.startswith("div:"):
            divider[node[4:]] = total_noise(raw, file)
            continue
        if f is None:
            f = raw["frequency"]
        elif len(raw["frequency"]) != len(f) or np.any(raw["frequency"] != f):
            raise BenchError(f"{file}: another frequency grid")
        s = raw["onoise_spectrum"] ** 2
        if not np.all(np.isfinite(s)) or np.any(s <= 0):
            raise BenchError(f"{file}: a noise density that is not positive")
        spectra.setdefault(node, []).append(s)
    return f, {n: np.array(v) for n, v in spectra.items()}, divider


# --------------------------------------------------------------------------- control lines

def control_deck(corner, band, vctrl, frozen, gains, tag):
    """The ring held at the slow bias points of its cycle with its control lines free: the
    frequency noise the lines carry, as a source whose voltage is the ring's frequency change
    (Hz) for their voltages, with every device's share."""
    forced = RING_NODES + TAIL_NODES
    lines = [f"* sicring control-line noise {tag}, corner {corner.name}", corner.includes(), NOISE_OPTIONS]
    lines += ring_circuit(corner, band, vctrl, 0, held=True)
    lines += [f"vf_{node_name(n)} {net(corner, n)} 0 dc {frozen[n][0]:.6f}" for n in forced]
    lines.append("bfq fq 0 V = " + " + ".join(f"({gains[n]:.6e}) * v({n})" for n in CONTROL_NODES))
    sweep, files = NOISE_SWEEP, []
    lines += [".control", "set filetype=binary"]
    for i in BIAS_PHASES:
        lines += [f"alter vf_{node_name(n)} dc={frozen[n][i]:.6f}" for n in forced]
        file = f"{tag}_{i}.raw"
        lines += [f"noise v(fq) vctrl dec {sweep[0]} {sweep[1]:g} {sweep[2]:g} 1", "setplot noise1",
                  f"write {file}", "destroy all"]
        files.append(file)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def device_totals(raw, where):
    """Each noise source's total output density (V/sqrt(Hz)) from a noise run's per-device
    vectors: a vector is a device's total when no shorter device name prefixes it."""
    # ngspice writes onoise_NAME for some device kinds and onoise.NAME for others, and each
    # noise generator of a device under the device's name with _KIND or .KIND after it
    vectors = {k[len("onoise") + 1:]: x for k, x in raw.items() if k.startswith(("onoise_", "onoise.")) and k != "onoise_spectrum"}
    totals = {n: x for n, x in vectors.items()
              if not any(n.startswith((m + "_", m + ".")) for m in vectors if m != n)}
    if not totals:
        raise BenchError(f"{where}: no device's noise in the run")
    total = raw["onoise_spectrum"] ** 2
    summed = sum(x ** 2 for x in totals.values())
    if np.max(np.abs(summed / total - 1)) > 0.01:
        raise BenchError(f"{where}: the devices' noise does not add up to the output's")
    return totals


def is_level(device, drawn=None):
    """A device of the level control or the triode line inside the VCO. `drawn` maps an
    extraction's device names to the schematic's instances (blocks.vco_devices)."""
    parts = device.split(".")
    if "xvco" not in parts[:-1]:
        return False
    inside = parts[parts.index("xvco") + 1]
    if drawn is not None:
        if inside not in drawn:
            raise BenchError(f"noise from {device}, which the extracted VCO does not hold")
        inside = drawn[inside]
    return inside.startswith(LEVEL_DEVICES)


def measure_control(corner, band, vctrl, frozen, gains, tag):
    """The ring's frequency noise (Hz^2/Hz, one-sided) from its control lines, split into the
    level control with the triode line, and the rest of the bias and band bank."""
    deck, files = control_deck(corner, band, vctrl, frozen, gains, tag)
    ngspice(corner.work, tag, deck)
    level, rest, f = [], [], None
    drawn = vco_devices(corner.netlist)
    for file in files:
        raw = read_raw(corner.work / file)
        if f is None:
            f = raw["frequency"]
        totals = device_totals(raw, file)
        level.append(sum(x ** 2 for n, x in totals.items() if is_level(n, drawn)))
        rest.append(sum(x ** 2 for n, x in totals.items() if not is_level(n, drawn)))
        if not np.all(np.isfinite(level[-1] + rest[-1])) or np.any(level[-1] <= 0) or np.any(rest[-1] <= 0):
            raise BenchError(f"{file}: a noise density that is not positive")
    return f, np.mean(level, axis=0), np.mean(rest, axis=0)


def total_noise(raw, where):
    """The integrated output noise (V rms) of a noise run's second plot."""
    for name in ("onoise_total", "v(onoise_total)"):
        if name in raw and len(raw[name]) == 1 and np.isfinite(raw[name][0]) and raw[name][0] > 0:
            return float(raw[name][0])
    raise BenchError(f"{where}: no positive integrated noise in the run")


def edge_jitter(sigma_v, slews, nodes):
    """Timing jitter (s rms) of an edge that passes through the nodes: each node's rms noise
    over its slew at the crossing, added in power."""
    missing = [n for n in nodes if n not in sigma_v or n not in slews or slews[n] <= 0]
    if missing:
        raise BenchError(f"no noise or slew for {missing}")
    return math.sqrt(sum((sigma_v[n] / slews[n]) ** 2 for n in nodes))


# --------------------------------------------------------------------------- ring phase noise

def white_and_flicker(spectra, f):
    """Split node spectra [phase][f] into a white level a phase (the least density above
    10 MHz) and the flicker rest."""
    top = f >= 10e6
    if not np.any(top):
        raise BenchError("the noise sweep does not reach 10 MHz")
    white = spectra[:, top].min(axis=1)
    return white, np.clip(spectra - white[:, None], 0.0, None)


def isf_phase_noise(gamma, spectra, f):
    """Free-running phase noise (rad^2/Hz, one-sided) from the ring nodes' ISFs (rad/C) and
    their noise at the frozen bias points:
        S(f) = sum over nodes of [mean(g^2 S_white) + mean(g sqrt(S_flicker(f)))^2] / (2 pi f)^2.
    A node's n side takes its p side's ISF half a cycle later."""
    partner = {"xvco.o1n": "xvco.o1p", "xvco.o2n": "xvco.o2p", "rn": "rp"}
    phases = np.arange(PHASES) / PHASES
    white_sum = 0.0
    flicker_sum = np.zeros_like(f)
    for node in RING_NODES:
        kicked = partner.get(node, node)
        if kicked not in gamma or node not in spectra:
            raise BenchError(f"no ISF or no noise for ring node {node}")
        p, g = gamma[kicked]
        curve = fourier_fit(p, g, min(3, (len(p) - 2) // 2))
        g_at = curve(phases + (0.5 if node != kicked else 0.0))
        white, flicker = white_and_flicker(spectra[node], f)
        white_sum += np.mean(g_at ** 2 * white)
        flicker_sum += np.mean(g_at[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white_sum + flicker_sum) / (2 * np.pi * f) ** 2


def measure_band_noise(corner, band, vctrl, f_est, tag, log=print):
    """Every VCO-side noise figure of one band: the ring's own (ISF and tails), its control
    lines (bias and band bank, level control), and the divider's edge jitter."""
    gamma, frozen, f_isf, rms, checks = measure_isf(corner, band, vctrl, f_est, f"{tag}_isf", log)
    held = {n: float(np.mean(frozen[n])) for n in CONTROL_NODES}
    gains, f0, div_slews = measure_sensitivity(corner, band, vctrl, f_isf, held, f"{tag}_sens")
    f, spectra, div_sigma = measure_frozen(corner, band, vctrl, frozen, f"{tag}_nz")
    f_control, level, bias = measure_control(corner, band, vctrl, frozen, gains, f"{tag}_ctl")
    if len(f_control) != len(f) or np.any(f_control != f):
        raise BenchError(f"{tag}: the control-line run has another frequency grid")
    ring = isf_phase_noise(gamma, spectra, f)
    tails = sum(gains[n] ** 2 * spectra[n].mean(axis=0) for n in TAIL_NODES) / f ** 2
    div_jitter = edge_jitter(div_sigma, div_slews, [a for a, _ in DIV_NODES])
    return dict(
        band=band, f0_hz=float(f_isf), f_hz=f.tolist(),
        ring_isf_s_phi=ring.tolist(), ring_tail_s_phi=tails.tolist(), bias_s_phi=(bias / f ** 2).tolist(),
        level_s_phi=(level / f ** 2).tolist(), div_jitter_s=div_jitter, kick_spread_s=rms,
        k_hz_a={n: float(k) for n, k in gains.items() if n in TAIL_NODES},
        k_hz_v={n: float(gains[n]) for n in CONTROL_NODES},
        isf={n: {"phase": p.tolist(), "rad_per_c": g.tolist()} for n, (p, g) in gamma.items()},
        isf_dc_check={n: {k: float(v) for k, v in c.items()} for n, c in checks.items()})
