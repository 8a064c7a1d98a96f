"""Output duty cycle"""
import numpy as np

from spice import BenchError

# A crossing counts only once the wave has gone this far past the level since the last one,
# so that noise near the level gives no extra edges
HYSTERESIS = 0.02                  # V
MIN_CYCLES = 4


def edges(t, x, level=0.0, hysteresis=HYSTERESIS):
    """Rising and falling crossings of x through the level, linearly interpolated, each armed
    by the wave having been beyond the opposite side of the hysteresis band."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 3:
        raise BenchError("a duty reading needs time and value rows of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise BenchError("a duty reading's waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("a duty reading's time does not rise")
    x = x - level
    rising, falling = [], []
    state = 0                       # +1 above the band, -1 below, 0 not known yet
    for i in range(1, len(x)):
        if x[i] >= hysteresis and state <= 0:
            if state < 0:
                rising.append(_cross(t, x, i))
            state = 1
        elif x[i] <= -hysteresis and state >= 0:
            if state > 0:
                falling.append(_cross(t, x, i))
            state = -1
    return np.array(rising), np.array(falling)


def _cross(t, x, i):
    # the last zero crossing at or before sample i
    j = i
    while j > 0 and np.sign(x[j - 1]) == np.sign(x[i]) and x[j - 1] != 0:
        j -= 1
    if j == 0:
        return t[0]
    return t[j - 1] - x[j - 1] * (t[j] - t[j - 1]) / (x[j] - x[j - 1])


def duty_pct(t, x, level=0.0, hysteresis=HYSTERESIS, cycles=MIN_CYCLES):
    """High time over period, in %, over the whole cycles between the first and the last
    rising crossing."""
    rising, falling = edges(t, x, level, hysteresis)
    if len(rising) < cycles + 1:
        raise BenchError(f"a duty reading needs {cycles} whole cycles, the wave has {max(len(rising) - 1, 0)}")
    first, last = rising[0], rising[-1]
    inside = falling[(falling > first) & (falling < last)]
    if len(inside) != len(rising) - 1:
        raise BenchError(f"{len(rising) - 1} cycles hold {len(inside)} falling crossings")
    high = np.sum(inside - rising[:-1])
    return 100.0 * high / (last - first)
