"""ISF kicks read against an unkicked twin"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 1e-9
KICKS = [(20.3, 40e-15), (24.6, -15e-15), (28.1, 3e-15), (32.9, -60e-15), (36.45, 22e-15)]


def twin_edges(count=48, drift=3e-3):
    """Rising edges of a ring whose period stretches by `drift` over the run, as the
    bias lines settle."""
    n = np.arange(count, dtype=float)
    return PERIOD * (n + drift * n ** 2 / (2 * count))


def kicked_edges(twin, kicks=KICKS, recovery=0.0):
    """The twin's edges moved by each kick from the first edge after it on, with a
    transient of size `recovery` that falls to a tenth a cycle."""
    t = twin.copy()
    for at, shift in kicks:
        after = np.arange(len(t)) - np.searchsorted(twin, at * PERIOD)
        t += np.where(after >= 0, shift + recovery * 0.1 ** np.clip(after, 0, None), 0.0)
    return t


def test_kicks_read_through_a_common_drift():
    twin = twin_edges()
    shifts, phases, period, spread = noise.kick_shifts(kicked_edges(twin), twin, [a * PERIOD for a, _ in KICKS])
    print("shifts (fs):", np.round(shifts * 1e15, 3))
    for got, (_, want) in zip(shifts, KICKS):
        assert np.sign(got) == np.sign(want)
        assert got == pytest.approx(want, rel=0.05)
    assert period == pytest.approx(PERIOD, rel=5e-3)
    assert np.all((phases >= 0) & (phases < 1))
    assert spread < 1e-18


def test_kicks_read_after_a_fast_recovery():
    twin = twin_edges()
    kicked = kicked_edges(twin, recovery=10e-15)
    shifts, _, _, spread = noise.kick_shifts(kicked, twin, [a * PERIOD for a, _ in KICKS], settle=1)
    print("shifts (fs):", np.round(shifts * 1e15, 3), "spread (fs):", round(spread * 1e15, 3))
    for got, (_, want) in zip(shifts, KICKS):
        assert np.sign(got) == np.sign(want)
        assert got == pytest.approx(want, rel=0.05)


def test_drift_polynomial_is_not_needed():
    # a drift that no low-order polynomial follows, common to both runs
    twin = twin_edges()
    twin = twin + 2e-12 * np.sin(np.arange(len(twin)) / 3.0)
    shifts, *_ = noise.kick_shifts(kicked_edges(twin), twin, [a * PERIOD for a, _ in KICKS])
    assert np.allclose(shifts, [s for _, s in KICKS], rtol=0.05)


def garbled():
    twin = twin_edges()
    kicked = kicked_edges(twin)
    times = [a * PERIOD for a, _ in KICKS]
    slow = twin_edges() * 1.002
    nan = kicked.copy()
    nan[30] = np.nan
    backwards = kicked.copy()
    backwards[30] = backwards[28]
    return {
        "empty": ([], twin, times),
        "too few edges": (kicked[:3], twin[:3], times),
        "kicks past the edges": (kicked[:22], twin[:22], times),
        "non-increasing": (backwards, twin, times),
        "NaN": (nan, twin, times),
        "twin shorter": (kicked, twin[:-1], times),
        "twin of another period": (kicked, slow, times),
        "no kicks": (kicked, twin, []),
        "kicks not rising": (kicked, twin, times[::-1]),
        "runs apart before the first kick": (kicked + 1e-12, twin, times),
    }


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_edges_fail(case):
    kicked, twin, times = garbled()[case]
    print("case:", case)
    with pytest.raises(BenchError):
        noise.kick_shifts(kicked, twin, times)


def test_kick_plan_covers_a_cycle_at_every_node():
    twin = twin_edges(count=200, drift=0.0) + 70e-9
    plan, period = noise.kick_plan(twin, t_from=80e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert plan[0][0] >= 80e-9 + noise.FREQ_CYCLES * PERIOD - 1e-15
    for node in noise.KICK_NODES:
        mine = [(t, q) for t, n, q in plan if n == node]
        phases = sorted(((t - twin[0]) / PERIOD) % 1 for t, _ in mine)
        print(node, "phases:", np.round(phases, 3))
        assert len(mine) == noise.KICKS_PER_NODE
        assert max(np.diff(phases)) < 1.5 / noise.KICKS_PER_NODE and 1 - phases[-1] + phases[0] < 1.5 / noise.KICKS_PER_NODE
        assert {np.sign(q) for _, q in mine} == {-1.0, 1.0}
    with pytest.raises(BenchError):
        noise.kick_plan(twin[:20], t_from=80e-9)


def test_dc_check_passes_a_clean_isf_and_fails_a_drifting_one():
    noise.dc_check(0.9e12, 6.5e12, 0.75e12, "xvco.o1p")
    for mean in (-6.5e12, 7.3e12, -7.3e12):
        with pytest.raises(BenchError, match="rad/C"):
            noise.dc_check(mean, 6.5e12, 0.75e12, "xvco.o1p")
    with pytest.raises(BenchError):
        noise.dc_check(float("nan"), 6.5e12, 0.75e12, "rp")


def test_isf_summary_of_a_known_curve():
    p = np.arange(7) / 7
    g = 0.5e12 + 6e12 * np.cos(2 * np.pi * p)
    mean, rms = noise.isf_summary(p, g)
    assert mean == pytest.approx(0.5e12, rel=1e-6)
    assert rms == pytest.approx(np.sqrt(0.5e12 ** 2 + 6e12 ** 2 / 2), rel=1e-6)
