"""Control-path step response of the ring"""
import math

import numpy as np
from scipy.optimize import least_squares

from model.zdomain import spread_apart
from blocks import ring_start
from noise import T_SETTLE, ring_circuit
from spice import BenchError, OPTIONS, crossings, ngspice, read_raw

STEP_V = 0.02                      # VCTRL step, small against the window
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 40                 # running cycles before the step, after the servos settle
AFTER = 400e-9                     # run after the step, so that a slow branch shows its time constant
FIT_LIMIT = 0.03                   # rms misfit of the fitted response, as a share of the step


def chain_step(t, taus):
    """Share of a step that a chain of poles has passed at t >= 0. Equal poles are spread by a
    part in a thousand, where the partial fractions stay exact to a part in 1e9."""
    t = np.asarray(t, float)
    taus = spread_apart(sorted(taus))
    left = np.zeros_like(t)
    for i, tau in enumerate(taus):
        weight = np.prod([tau / (tau - other) for j, other in enumerate(taus) if j != i])
        left += weight * np.exp(-t / tau)
    return 1 - left


def path_step(t, tuning):
    """Share of a VCTRL step that the ring's control has reached at t >= 0."""
    return tuning["direct"] + sum(b["share"] * chain_step(t, b["tau_s"]) for b in tuning["branches"])


def fit_step(t, f, t_step):
    """Fit per-cycle frequencies (Hz at cycle midpoints t) around a step at t_step: the
    frequency before, the change, a direct share, a fast branch of three poles and a slow
    branch of one. Returns a tuning dictionary for the model, with the change (Hz) and the
    rms misfit as a share of it."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    before = f[t < t_step]
    after = t >= t_step
    if len(before) < 10 or np.count_nonzero(after) < 50:
        raise BenchError("tuning step: too few cycles before or after the step")
    f0 = float(np.mean(before))
    change = float(np.mean(f[t > t.max() - 40e-9])) - f0
    if abs(change) < 1e-4 * f0:
        raise BenchError(f"tuning step: the ring moved only {change / 1e6:.3f} MHz")
    ta, fa = t[after] - t_step, f[after]

    def tuning_of(x):
        _, direct, fast, tau, ratio, third, slow = x
        rest = 1 - direct
        return {"direct": direct, "branches": [{"share": rest * fast, "tau_s": [tau, tau * ratio, tau * third]},
                                               {"share": rest * (1 - fast), "tau_s": [slow]}]}

    def misfit(x):
        return (f0 + x[0] * path_step(ta, tuning_of(x)) - fa) / abs(change)

    best = None
    low = [-np.inf, 0.0, 0.0, 0.1e-9, 0.01, 0.01, 20e-9]
    high = [np.inf, 1.0, 1.0, 1e-6, 1.0, 1.0, 2e-6]
    for tau in (3e-9, 10e-9, 30e-9):
        for ratio in (0.3, 0.8):
            for slow in (60e-9, 200e-9):
                result = least_squares(misfit, [change, 0.05, 0.9, tau, ratio, ratio / 2, slow], bounds=(low, high))
                if best is None or result.cost < best.cost:
                    best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > FIT_LIMIT:
        raise BenchError(f"tuning step: the fit misses by {100 * rms:.1f} % of the step")
    tuning = tuning_of([float(v) for v in best.x])
    return dict(tuning, change_hz=float(best.x[0]), fit_error=rms)


def tuning_run(corner, band, vctrl, t_step, t_stop, step, tag, size):
    """Per-cycle frequencies (cycle midpoints, Hz) of the running ring with VCTRL stepped by
    `size` at t_step."""
    lines = [f"* sicring ring control step {tag}, corner {corner.name}", corner.includes(), OPTIONS]
    circuit = ring_circuit(corner, band, vctrl, 0)
    lines += [line if not line.startswith("vctrl ") else
              f"vctrl VCTRL 0 PWL(0 {vctrl} {t_step:.6e} {vctrl} {t_step + 50e-12:.6e} {vctrl + size})"
              for line in circuit]
    lines += ["* start the ring", *ring_start(), ".control", "set filetype=binary", "save v(rp) v(rn)",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}", f"write {tag}.raw v(rp) v(rn)", ".endc", ".end"]
    ngspice(corner.work, tag, "\n".join(lines) + "\n")
    raw = read_raw(corner.work / f"{tag}.raw")
    edges = crossings(raw["time"], raw["v(rp)"] - raw["v(rn)"])
    edges = edges[edges > T_SETTLE]
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def measure_tuning(corner, band, vctrl, f_est, tag="tuning"):
    """The ring's frequency after a VCTRL step of STEP_V at one band, fitted as a direct share,
    a fast branch and a slow one; the tuning dictionary with the band and the step."""
    period = 1 / f_est
    step = period / STEPS_PER_CYCLE
    t_step = T_SETTLE + SETTLE_CYCLES * period
    t_stop = (math.ceil((t_step + AFTER) / step) + 0.5) * step

    # Read the step against an unstepped twin, because the drawn ring's bias lines are still
    # settling from the start when the step comes (2 MHz over 40 ns at ss).
    mid, f = tuning_run(corner, band, vctrl, t_step, t_stop, step, tag, STEP_V)
    still_mid, still = tuning_run(corner, band, vctrl, t_step, t_stop, step, f"{tag}_still", 0.0)
    if len(still) < 0.9 * len(f):
        raise BenchError(f"tuning step: the unstepped run made {len(still)} cycles against {len(f)}")
    drift = np.interp(mid, still_mid, still) - np.interp(t_step, still_mid, still)
    fitted = fit_step(mid, f - drift, t_step)
    return dict(fitted, band=band, vctrl_v=vctrl, step_v=STEP_V)
