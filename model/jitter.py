"""Jitter integrator"""
import math

import numpy as np

BAND = (1e4, 1e8)


class JitterError(ValueError):
    """A phase-noise profile that is empty, garbled or does not cover the band."""


def profile(f, s, what="S_phi"):
    """Check a profile: at least two points, frequencies rising strictly, everything finite
    and positive, equal lengths. Returns the two arrays."""
    try:
        f = np.asarray(f, dtype=float)
        s = np.asarray(s, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{what}: not numbers") from None
    if f.ndim != 1 or s.ndim != 1 or len(f) != len(s):
        raise JitterError(f"{what}: {f.shape} frequencies against {s.shape} values")
    if len(f) < 2:
        raise JitterError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise JitterError(f"{what}: a value is not finite")
    if np.any(f <= 0) or np.any(s <= 0):
        raise JitterError(f"{what}: a frequency or a density is not positive")
    if np.any(np.diff(f) <= 0):
        raise JitterError(f"{what}: frequencies do not rise strictly")
    return f, s


def power_law_at(f, s, x):
    """The profile at x, on the power law through the grid points around it."""
    k = int(np.clip(np.searchsorted(f, x) - 1, 0, len(f) - 2))
    slope = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
    return s[k] * (x / f[k]) ** slope


def segment(fa, sa, fb, sb):
    """Integral from fa to fb of the power law through (fa, sa) and (fb, sb)."""
    span = math.log(fb / fa)
    x = (math.log(sb / sa) / span + 1) * span
    factor = span * (1 + x / 2) if abs(x) < 1e-9 else math.expm1(x) / (x / span)
    return sa * fa * factor


def integrate(f, s, f_lo=BAND[0], f_hi=BAND[1]):
    """Integral of a profile from f_lo to f_hi, exact for a profile that is a power law
    between its grid points; band edges between grid points are cut on that power law."""
    f, s = profile(f, s)
    if not (0 < f_lo < f_hi) or not math.isfinite(f_hi):
        raise JitterError(f"band {f_lo:g} to {f_hi:g} Hz is not a band")
    if f_lo < f[0] * (1 - 1e-12) or f_hi > f[-1] * (1 + 1e-12):
        raise JitterError(f"the profile covers {f[0]:g} to {f[-1]:g} Hz, not {f_lo:g} to {f_hi:g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    grid = np.concatenate([[f_lo], f[inside], [f_hi]])
    values = np.concatenate([[power_law_at(f, s, f_lo)], s[inside], [power_law_at(f, s, f_hi)]])
    return sum(segment(grid[i], values[i], grid[i + 1], values[i + 1]) for i in range(len(grid) - 1))


def rms_seconds(f, s_phi, f_carrier, f_lo=BAND[0], f_hi=BAND[1]):
    """Rms jitter (s) at the carrier of a one-sided phase-noise density S_phi (rad^2/Hz, both
    sidebands) integrated over the band."""
    if not (math.isfinite(f_carrier) and f_carrier > 0):
        raise JitterError(f"carrier {f_carrier!r} is not a frequency")
    return math.sqrt(integrate(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f_carrier)


def s_phi_from_ssb(l_dbc):
    """S_phi (rad^2/Hz) from single-sideband phase noise L (dBc/Hz): S_phi = 2 x 10^(L/10)."""
    l_dbc = np.asarray(l_dbc, dtype=float)
    if not np.all(np.isfinite(l_dbc)):
        raise JitterError("L(f): a value is not finite")
    return 2 * 10 ** (l_dbc / 10)


def rms_seconds_ssb(f, l_dbc, f_carrier, f_lo=BAND[0], f_hi=BAND[1]):
    """Rms jitter (s) of a single-sideband profile L(f) in dBc/Hz."""
    return rms_seconds(f, s_phi_from_ssb(l_dbc), f_carrier, f_lo, f_hi)


def worst(jitters):
    """The worst (largest) of {name: jitter}: (name, jitter)."""
    if not jitters:
        raise JitterError("no jitter to pick a worst from")
    for name, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise JitterError(f"{name}: jitter {value!r} is not a number")
    name = max(jitters, key=lambda k: jitters[k])
    return name, jitters[name]
