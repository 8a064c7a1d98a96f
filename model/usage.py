"""Bands in use and where they lock"""
import numpy as np
from scipy.optimize import brentq

from .search import band_search

TARGET_RANGE = (800e6, 1000e6)
REFERENCES = (50e6, 62.5e6)
SWEEP = 81                          # targets the search is run for, across the range


def bands_in_use(params, targets=None):
    """{band: [targets it is picked for]}: the search run at VMID for targets across the range."""
    targets = np.linspace(*TARGET_RANGE, SWEEP) if targets is None else targets
    f_bands = [float(params.f_vco(b, params.vmid_v)) for b in range(16)]
    used = {}
    for target in targets:
        band = band_search(f_bands, target / params.n_div, params.n_div)[0]
        used.setdefault(band, []).append(float(target))
    return used


def lock_vctrl(params, band, target):
    """VCTRL (V) at which the band runs at the target, held to the window."""
    low, high = params.vco_vctrl_v[0], params.vco_vctrl_v[-1]
    g = lambda v: float(params.f_vco(band, v)) - target
    if g(low) >= 0:
        return low
    if g(high) <= 0:
        return high
    return brentq(g, low, high, xtol=1e-6)


def gain_points(params, band, targets):
    """Kvco (Hz/V) of a band at VMID and where it locks for its lowest and highest target."""
    points = [params.vmid_v] + [lock_vctrl(params, band, t) for t in (min(targets), max(targets))]
    return [params.kvco(band, v) for v in points]
