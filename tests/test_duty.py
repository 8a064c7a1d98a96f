"""Duty reader against waveforms of known duty"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 1e-9
EDGE = 40e-12


def trapezoid(t, period, high, edge=EDGE, amplitude=0.2):
    """A wave between +-amplitude whose crossings of zero are `high` apart within each period."""
    phase = np.mod(t, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return amplitude * (2 * (up - down) - 1)


def uneven_grid(cycles, period=PERIOD, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 9e-12, int(cycles * period / 4e-12))
    return np.cumsum(steps)


# known duty on an uneven grid
@pytest.mark.parametrize("share", [0.40, 0.47, 0.50, 0.53, 0.60])
def test_a_known_duty_reads_back_on_an_uneven_grid(share):
    t = uneven_grid(12)
    x = trapezoid(t, PERIOD, share * PERIOD)
    read = duty.duty_pct(t, x)
    print(f"* duty {100 * share:.1f} % reads {read:.3f} %")
    assert read == pytest.approx(100 * share, abs=0.05)


# both edges swapped
def test_an_inverted_wave_reads_the_complement():
    t = uneven_grid(12)
    x = trapezoid(t, PERIOD, 0.47 * PERIOD)
    assert duty.duty_pct(t, -x) == pytest.approx(100 - duty.duty_pct(t, x), abs=0.05)


# a factor of 2 in period
def test_the_duty_does_not_follow_the_period():
    t = uneven_grid(24)
    slow = duty.duty_pct(t, trapezoid(t, 2 * PERIOD, 0.47 * 2 * PERIOD))
    fast = duty.duty_pct(t, trapezoid(t, PERIOD, 0.47 * PERIOD))
    print(f"* period 2 ns reads {slow:.3f} %, 1 ns reads {fast:.3f} %")
    assert slow == pytest.approx(fast, abs=0.05)


# noise near the level gives no extra edges
def test_ripple_inside_the_band_gives_no_edges():
    t = uneven_grid(12)
    x = trapezoid(t, PERIOD, 0.5 * PERIOD) + 0.01 * np.sin(2 * np.pi * t / 7e-12)
    assert duty.duty_pct(t, x) == pytest.approx(50, abs=0.5)


# missing or garbled input
@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "time_back", "flat", "too_few"])
def test_a_missing_or_garbled_wave_fails(case):
    t = uneven_grid(12)
    x = trapezoid(t, PERIOD, 0.5 * PERIOD)
    if case == "empty":
        t, x = np.array([]), np.array([])
    elif case == "lengths":
        x = x[:-1]
    elif case == "nan":
        x = x.copy()
        x[len(x) // 2] = np.nan
    elif case == "time_back":
        t = t.copy()
        t[10], t[11] = t[11], t[10]
    elif case == "flat":
        x = np.zeros_like(t)
    elif case == "too_few":
        keep = t < 2.5 * PERIOD
        t, x = t[keep], x[keep]
    with pytest.raises(BenchError):
        duty.duty_pct(t, x)
