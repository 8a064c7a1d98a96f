"""Loop model as the logic's plant"""
import dataclasses
from pathlib import Path

import numpy as np

from model import params as model_params
from model.loop import Loop

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "loop_tt.json"
SECTIONS = ("vco", "pump", "filter", "pfd", "bias")
PS = 1e-12
SUBSTEPS = 8
COUNT_WINDOW = 64


def load_case(path=CASE):
    return model_params.load(path, need=SECTIONS)


def with_bands(params, rows_hz):
    """The same corner with another band table (rows of f at the window points, Hz)."""
    return dataclasses.replace(params, vco_f_hz=np.array(rows_hz, dtype=float))


def with_settle(params, t_s, residual):
    """The same corner with the ring settling after each band switch as given, and settled
    from its last point on (a tail of nothing that reaches a millisecond)."""
    tail = {"amplitude": 0.0, "tau_s": 1e-9, "reach_s": 1e-3}
    return dataclasses.replace(params, vco_settle=model_params.curve(
        {"t_s": list(t_s), "residual": list(residual), "tail": tail}, "residual", "settle"))


def ladder(target_hz, mids, low=0.92, high=1.08, edits=None):
    """A band table around a target: each band's VMID frequency as a share of the target, its
    window ends as shares of that, and any band's row replaced by edits {band: (low, mid, high)}
    given as shares of the target."""
    rows = [[target_hz * m * low, target_hz * m, target_hz * m * high] for m in mids]
    for band, shares in (edits or {}).items():
        rows[band] = [target_hz * s for s in shares]
    return rows


def counts_at_vmid(params, period_ps, freq_scale=1.0):
    """Divided edges each band gives in a count window with VCTRL at VMID."""
    f_ref = 1 / (period_ps * PS)
    return [COUNT_WINDOW * freq_scale * float(params.f_vco(band, params.vmid_v)) / params.n_div / f_ref
            for band in range(len(params.vco_f_hz))]


def nearest_bands(counts, margin=1.5):
    """The band the search must close on: the highest band counting under the window and the
    next one up, whichever is nearer; both where they are within `margin` counts of a tie."""
    target = COUNT_WINDOW
    under = [band for band, count in enumerate(counts) if count < target]
    lower = max(under) if under else 0
    pair = [lower] if lower == len(counts) - 1 else [lower, lower + 1]
    if not under:
        pair = [0, 1]
    distance = {band: abs(counts[band] - target) for band in pair}
    best = min(distance.values())
    return {band for band in pair if distance[band] - best < margin}


class Plant:
    """model.loop.Loop advanced half a reference period at a time, with the logic's outputs
    applied at each reference edge; its DIV transitions drive clk_div."""

    def __init__(self, params, period_ps, freq_scale=1.0, substeps=SUBSTEPS):
        if period_ps % 2:
            raise ValueError("the reference period must be an even number of ps")
        self.p = params
        self.period_ps = period_ps
        self.loop = Loop(params, band=0, pump=min(params.pump), freq_scale=freq_scale, substeps=substeps,
                         f_ref=1 / (period_ps * PS))
        self.pdb_since = None
        self.div_rstb = False
        self.drop = 0
        self.dropping = False

    def apply(self, t_ps, out):
        """Set the loop's controls from the logic's outputs at t_ps; return any DIV change that
        the controls make at once."""
        # The ring runs once the bias has settled after PDB rose, or from PDB on with its
        # measured start error where the parameters give one
        if out["pdb"] and self.pdb_since is None:
            self.pdb_since = t_ps
        if not out["pdb"]:
            self.pdb_since = None
        wait = 0.0 if self.p.vco_start is not None else self.p.bias_settle_s
        ring = self.pdb_since is not None and (t_ps - self.pdb_since) * PS >= wait

        # The divider's reset clears DIV, which the model does not report
        events = []
        if self.div_rstb and not out["div_rstb"] and self.loop.div_high:
            events.append((t_ps + 1, 0))
        self.div_rstb = bool(out["div_rstb"])
        self.loop.set(band=out["band"], pump=out["pump"], hold=out["hold"], pdb=ring, div_rstb=out["div_rstb"])
        return events

    def advance(self, t_ps):
        """Run to t_ps; return DIV's transitions as (time in ps, level)."""
        events = []
        for t, level in self.loop.run_until(t_ps * PS):
            # A missed divider edge: drop one rising edge and the fall after it
            if level and self.drop:
                self.drop -= 1
                self.dropping = True
                continue
            if not level and self.dropping:
                self.dropping = False
                continue
            events.append((int(round(t / PS)), level))
        return events
