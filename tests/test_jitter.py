"""Jitter integrator against profiles whose integrals are known in closed form"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import jitter  # noqa: E402

GRID = np.array([1e3, 3e3, 1e5, 2e6, 5e7, 1e9])     # band edges fall between grid points


def test_flat_profile():
    s0 = 1e-12
    got = jitter.integrate(GRID, np.full(len(GRID), s0), 1e4, 1e8)
    assert got == pytest.approx(s0 * (1e8 - 1e4), rel=1e-12)
    fc = 1e9
    assert jitter.rms_seconds(GRID, np.full(len(GRID), s0), fc) == pytest.approx(
        math.sqrt(s0 * (1e8 - 1e4)) / (2 * math.pi * fc), rel=1e-12)


def test_one_over_f_squared_profile():
    k = 1e-2
    got = jitter.integrate(GRID, k / GRID ** 2, 1e4, 1e8)
    assert got == pytest.approx(k * (1 / 1e4 - 1 / 1e8), rel=1e-12)


def test_one_over_f_profile_and_a_band_cut_between_points():
    k = 3e-9
    got = jitter.integrate(GRID, k / GRID, 2.5e4, 7e7)
    assert got == pytest.approx(k * math.log(7e7 / 2.5e4), rel=1e-12)


def test_piecewise_profile_sums_its_segments():
    f = np.array([1e4, 1e6, 1e8])
    s = np.array([1e-8, 1e-8, 1e-12])       # flat, then 1/f^2
    expect = 1e-8 * (1e6 - 1e4) + 1e-8 * 1e12 * (1 / 1e6 - 1 / 1e8)
    assert jitter.integrate(f, s) == pytest.approx(expect, rel=1e-12)


def test_single_sideband_input():
    fc = 1e9
    l_dbc = np.full(len(GRID), -100.0)
    expect = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * fc)
    assert jitter.rms_seconds_ssb(GRID, l_dbc, fc) == pytest.approx(expect, rel=1e-12)


def test_a_factor_of_two_moves_the_jitter_by_root_two():
    s = np.full(len(GRID), 1e-12)
    one = jitter.rms_seconds(GRID, s, 1e9)
    two = jitter.rms_seconds(GRID, 2 * s, 1e9)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-12)


def test_worst_in_both_orders():
    assert jitter.worst({"band 3": 1e-12, "band 5": 2e-12}) == ("band 5", 2e-12)
    assert jitter.worst({"band 5": 2e-12, "band 3": 1e-12}) == ("band 5", 2e-12)


@pytest.mark.parametrize("f, s", [
    ([], []),
    ([1e3, np.nan, 1e9], [1, 1, 1]),
    ([1e3, 1e6, 1e9], [1, np.inf, 1]),
    ([1e3, 1e9, 1e6], [1, 1, 1]),
    ([1e3, 1e3, 1e9], [1, 1, 1]),
    ([-1e3, 1e6, 1e9], [1, 1, 1]),
    ([0.0, 1e6, 1e9], [1, 1, 1]),
    ([1e3, 1e6, 1e9], [1, 0, 1]),
    ([1e3, 1e6, 1e9], [1, 1]),
    ([[1e3, 1e6], [1e7, 1e9]], [[1, 1], [1, 1]]),
    (["a", "b"], [1, 1]),
])
def test_garbled_profiles_fail(f, s):
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, s, 1e4, 1e8)


def test_a_profile_short_of_the_band_fails():
    with pytest.raises(jitter.JitterError):
        jitter.integrate([2e4, 1e9], [1, 1], 1e4, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.integrate([1e3, 5e7], [1, 1], 1e4, 1e8)


def test_bad_carrier_and_empty_worst_fail():
    with pytest.raises(jitter.JitterError):
        jitter.rms_seconds(GRID, np.ones(len(GRID)), 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.worst({})
    with pytest.raises(jitter.JitterError):
        jitter.worst({"band 1": float("nan")})
