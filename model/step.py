"""Phase-step comparison with the transistor loop"""
import math

import numpy as np

from .loop import Loop

LEAD_IN = 2e-9                     # the model starts this long before the first REF edge


def model_trajectory(params, band, code, f_ref, f_div_hold, ref_edges, lag=None, substeps=64):
    """The model's phase error (DIV minus REF, s) at each REF edge of the transistor run.

    The loop starts as the transistor run closes: VCTRL at VMID, the ring at the frequency
    that DIV showed while HOLD was high (f_div_hold times n), and DIV's rising edge `lag`
    after the first REF edge (default an eighth of a reference period)."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.ndim != 1 or len(ref_edges) < 2 or not np.all(np.isfinite(ref_edges)) or np.any(np.diff(ref_edges) <= 0):
        raise ValueError("the REF edges must be at least two rising times")
    for name, value in (("f_ref", f_ref), ("f_div_hold", f_div_hold)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, not {value!r}")
    period = 1 / f_ref
    lag = period / 8 if lag is None else lag
    n = params.n_div
    f_ring = n * f_div_hold
    scale = f_ring / float(params.f_vco(band, params.vmid_v))
    loop = Loop(params, band=band, pump=code, vctrl=params.vmid_v, freq_scale=scale, substeps=substeps, f_ref=f_ref)

    # place DIV's next rising edge `lag` after the first REF edge
    origin = ref_edges[0] - LEAD_IN
    loop.phase = (n / 2 - f_ring * (LEAD_IN + lag)) % n
    loop.div_high = loop.phase >= n / 2
    for t in ref_edges:
        loop.ref_edge(t - origin)
    loop.run_until(ref_edges[-1] - origin + period / 2)
    errors = loop.phase_errors()
    if len(errors) != len(ref_edges):
        raise ValueError("the model's DIV did not pair with every REF edge")
    return errors[:, 1]


def step_err_pct(model_traj, transistor_traj):
    """The largest difference between the two trajectories over the run, as a share (%) of
    the transistor run's largest error."""
    try:
        model_traj = np.asarray(model_traj, dtype=float)
        transistor_traj = np.asarray(transistor_traj, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the trajectories are not numbers") from None
    if model_traj.ndim != 1 or transistor_traj.ndim != 1 or len(model_traj) == 0:
        raise ValueError("the trajectories must be non-empty lists of phase errors")
    if len(model_traj) != len(transistor_traj):
        raise ValueError(f"the trajectories differ in length ({len(model_traj)} and {len(transistor_traj)})")
    if not (np.all(np.isfinite(model_traj)) and np.all(np.isfinite(transistor_traj))):
        raise ValueError("a phase error is not finite")
    largest = np.max(np.abs(transistor_traj))
    if largest <= 0:
        raise ValueError("the transistor run has no phase error to compare against")
    return float(100 * np.max(np.abs(model_traj - transistor_traj)) / largest)
