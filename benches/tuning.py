"""Control-path step response of the ring"""
import math

import numpy as np
from scipy.optimize import least_squares

from model.zdomain import control_path, spread_apart
from blocks import ring_start
from noise import T_SETTLE, ring_circuit
from spice import BenchError, OPTIONS, crossings, ngspice, read_raw

STEP_V = 0.02                      # VCTRL step, small against the window
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 40                 # running cycles before the step, after the servos settle
AFTER = 400e-9                     # run after the step, so that a slow branch shows its time constant
FIT_LIMIT = 0.03                   # rms misfit of the fitted response, as a share of the step
SPAN = 2                           # whole cycles a frequency is read over: an odd and an even one


def path_response(t, tuning):
    """Share of a VCTRL step that the ring's control has reached at times t >= 0, and its
    integral over 0 to t (seconds), from the control path's state form. Equal poles are spread
    by a part in a thousand, where the modes stay exact to a part in 1e9."""
    t = np.clip(np.asarray(t, float), 0.0, None)
    taken = []
    tuning = dict(tuning, branches=[dict(b, tau_s=spread_apart(sorted(b["tau_s"]), taken)) for b in tuning["branches"]])
    rows, taps = control_path(tuning, 1)
    step, integral = tuning["direct"] * np.ones_like(t), tuning["direct"] * t
    if not rows:
        return step, integral
    matrix = np.array(rows, float)
    a, b = matrix[:, 1:], matrix[:, 0]
    lam, v = np.linalg.eig(a)
    weights = v @ np.diag(np.linalg.solve(v, b))
    lt = np.outer(t, lam)
    states = ((np.exp(lt) - 1) / lam) @ weights.T
    areas = ((np.exp(lt) - 1) / lam ** 2 - t[:, None] / lam) @ weights.T
    for state, share in taps[1:]:
        step = step + share * states[:, state - 1].real
        integral = integral + share * areas[:, state - 1].real
    return step, integral


def path_step(t, tuning):
    """Share of a VCTRL step that the ring's control has reached at t >= 0."""
    return path_response(np.atleast_1d(t), tuning)[0]


def tuning_of(x):
    """The control path of a fit's parameters: a direct share, a fast branch (a second-order
    section and a pole) and a slow pole, the shares adding up to 1."""
    _, direct, fast, f_hz, zeta, tau, slow = (float(v) for v in x)
    rest = 1 - direct
    return {"direct": direct, "branches": [{"share": rest * fast, "tau_s": [tau], "resonance": [f_hz, zeta]},
                                           {"share": rest * (1 - fast), "tau_s": [slow]}]}


def phase_gained(stepped, still):
    """Cycles that the stepped ring has gained on its unstepped twin at each of its own edges.
    Both start from one operating point, so edge k of one is edge k of the other until the step."""
    stepped, still = np.asarray(stepped, float), np.asarray(still, float)
    for name, edges in (("stepped", stepped), ("unstepped", still)):
        if edges.ndim != 1 or len(edges) < 20 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"tuning step: the {name} run's edges are too few, or not rising in time")
    inside = stepped <= still[-1]
    return stepped[inside], np.arange(len(stepped))[inside] - np.interp(stepped[inside], still, np.arange(len(still)))


def fit_step(stepped, still, t_step, span=SPAN):
    """Fit the ring's step response to its edge times: over every `span` whole cycles of the
    stepped run, its mean frequency less its twin's over the same time, against the response's
    mean over that time. Returns a tuning dictionary for the model, with the change (Hz) and
    the rms misfit as a share of it."""
    edges, gained = phase_gained(stepped, still)
    first = np.searchsorted(edges, t_step)
    if first < 10 or len(edges) - first < 50:
        raise BenchError("tuning step: too few cycles before or after the step")
    before = edges[:first]
    if np.max(np.abs(gained[:first])) > 1e-3:
        raise BenchError(f"tuning step: the twin runs part before the step ({np.max(np.abs(gained[:first])):.2e} cycles)")
    t0, t1 = edges[first - span:-span] - t_step, edges[first:] - t_step
    measured = (gained[first:] - gained[first - span:-span]) / (t1 - t0)
    f0 = (len(before) - 1) / (before[-1] - before[0])
    change = float(np.mean(measured[t0 > t0.max() - 40e-9]))
    if abs(change) < 1e-4 * f0:
        raise BenchError(f"tuning step: the ring moved only {change / 1e6:.3f} MHz")

    def misfit(x):
        _, area0 = path_response(t0, tuning_of(x))
        _, area1 = path_response(t1, tuning_of(x))
        return (x[0] * (area1 - area0) / (t1 - t0) - measured) / abs(change)

    best = None
    low = [-np.inf, 0.0, 0.0, 5e6, 0.1, 10e-12, 20e-9]
    high = [np.inf, 1.0, 1.0, 2e9, 3.0, 1e-6, 2e-6]
    for f_hz in (20e6, 60e6, 150e6):
        for zeta in (0.3, 1.2):
            for slow in (60e-9, 200e-9):
                start = [change, 0.05, 0.9, f_hz, zeta, 1e-9, slow]
                result = least_squares(misfit, start, bounds=(low, high), x_scale=[abs(change), 1, 1, f_hz, 1, 1e-9, slow])
                if best is None or result.cost < best.cost:
                    best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > FIT_LIMIT:
        raise BenchError(f"tuning step: the fit misses by {100 * rms:.1f} % of the step")
    return dict(tuning_of(best.x), change_hz=float(best.x[0]), fit_error=rms)


def tuning_run(corner, band, vctrl, t_step, t_stop, step, tag, size):
    """Rising edge times of the running ring with VCTRL stepped by `size` at t_step."""
    lines = [f"* sicring ring control step {tag}, corner {corner.name}", corner.includes(), OPTIONS]
    circuit = ring_circuit(corner, band, vctrl, 0)
    lines += [line if not line.startswith("vctrl ") else
              f"vctrl VCTRL 0 PWL(0 {vctrl} {t_step:.6e} {vctrl} {t_step + 50e-12:.6e} {vctrl + size})"
              for line in circuit]
    lines += ["* start the ring", *ring_start(), ".control", "set filetype=binary", "save v(rp) v(rn)",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {tag}.raw v(rp) v(rn)", ".endc", ".end"]
    ngspice(corner.work, tag, "\n".join(lines) + "\n")
    raw = read_raw(corner.work / f"{tag}.raw")
    return crossings(raw["time"], raw["v(rp)"] - raw["v(rn)"])


def measure_tuning(corner, band, vctrl, f_est, tag="tuning"):
    """The ring's frequency after a VCTRL step of STEP_V at one band, fitted as a direct share,
    a fast branch and a slow one; the tuning dictionary with the band and the step."""
    period = 1 / f_est
    step = period / STEPS_PER_CYCLE
    t_step = T_SETTLE + SETTLE_CYCLES * period
    t_stop = (math.ceil((t_step + AFTER) / step) + 0.5) * step

    # Read the step against an unstepped twin, because the drawn ring's bias lines are still
    # settling from the start when the step comes (2 MHz over 40 ns at ss).
    stepped = tuning_run(corner, band, vctrl, t_step, t_stop, step, tag, STEP_V)
    still = tuning_run(corner, band, vctrl, t_step, t_stop, step, f"{tag}_still", 0.0)
    if len(still) < 0.9 * len(stepped):
        raise BenchError(f"tuning step: the unstepped run made {len(still)} cycles against {len(stepped)}")
    fitted = fit_step(stepped, still, t_step + 25e-12)
    return dict(fitted, band=band, vctrl_v=vctrl, step_v=STEP_V)
