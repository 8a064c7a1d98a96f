"""Unit tests of the bench script's measures, on waveforms whose answers are known."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run  # noqa: E402


def test_frequency_of_a_sine_on_an_uneven_grid():
    t = np.sort(np.random.default_rng(1).uniform(0, 30e-9, 4000))
    x = np.sin(2 * np.pi * 1.234e9 * t)
    assert run.frequency(t, x, 5e-9) == pytest.approx(1.234e9, rel=1e-3)


def test_a_ring_that_does_not_oscillate_fails():
    t = np.linspace(0, 30e-9, 1000)
    with pytest.raises(run.BenchError):
        run.frequency(t, np.full_like(t, 0.1), 5e-9)


def test_overlap_share_of_the_lower_span():
    f_lo, f_hi = [100, 190], [200, 300]
    assert run.overlap_min_pct(f_lo, f_hi) == pytest.approx(10.0)


def bands(step=1.06, reach=0.05, count=16, f0=700.0):
    mid = [f0 * step ** k for k in range(count)]
    return [f * (1 - reach) for f in mid], mid, [f * (1 + reach) for f in mid]


def test_search_margin_is_reach_less_half_step_and_one_count():
    lo, mid, hi = bands(step=1.06, reach=0.05)
    margins = run.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    # An inner band: half the step up is (1 + 1.06) / 2 - 1 = 3 %, one count 1.5625 %.
    inner = [k for k in margins if 800 < mid[k - 1] and mid[k + 1] < 1000]
    assert inner
    for k in inner:
        assert margins[k] == pytest.approx(100 * (0.05 - max(0.03, 1 - (1 + 1 / 1.06) / 2) - 1 / 64), abs=1e-6)


def test_drift_takes_margin_in_its_own_direction():
    lo, mid, hi = bands()
    base = run.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    slower = run.search_margins(lo, mid, hi, [0.02] * 16, [0.0] * 16)
    assert min(slower.values()) <= min(base.values()) - 2 + 1e-9


def test_bands_outside_the_range_are_not_judged():
    lo, mid, hi = bands(step=1.06, reach=0.05, f0=300.0)
    margins = run.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    assert all(mid[k] > 700 for k in margins)


def test_lock_time_finds_the_first_settled_run():
    period = 16e-9
    n = 200
    t_ref = np.arange(n) * period
    err = 2e-9 * np.exp(-np.arange(n) / 20.0)
    locked, settled = run.lock_time(t_ref, err, period)
    k = int(round(locked / period))
    assert abs(err[k] - settled) <= run.LOCK_TOL * period
    assert abs(err[k - 1] - settled) > run.LOCK_TOL * period


def test_a_slipping_loop_never_locks():
    period = 16e-9
    n = 200
    err = ((np.arange(n) * 0.3e-9 + period / 2) % period) - period / 2
    locked, _ = run.lock_time(np.arange(n) * period, err, period)
    assert locked is None


def test_spur_of_a_known_ripple():
    f_ref, kvco, amp = 62.5e6, 300e6, 1e-3
    t = np.linspace(0, 32 / f_ref, 20000)
    v = 0.7 + amp * np.sin(2 * np.pi * f_ref * t)
    spur, got = run.spur_dbc(t, v, 0, 32 / f_ref, f_ref, kvco)
    assert got == pytest.approx(amp, rel=1e-2)
    assert spur == pytest.approx(20 * math.log10(kvco * amp / f_ref / 2), abs=0.1)


def test_divider_check_counts_ring_cycles():
    f = 1e9
    t = np.linspace(0, 60e-9, 60000)
    x = np.sin(2 * np.pi * f * t)
    good = (np.floor((t - 0.3e-9) * f / 8) % 2) * 1.8   # toggles every 8 ring cycles, 0.3 ns late: f/16
    bad = (np.floor((t - 0.3e-9) * f / 7) % 2) * 1.8    # f/14
    assert run.divider_misses(dict(t=t, x=x, div=good), 1.8) == 0
    assert run.divider_misses(dict(t=t, x=x, div=bad), 1.8) == 1


def test_raw_reader_against_ngspice(tmp_path):
    deck = "* raw\nv1 a 0 SIN(0 1 1e9)\nr1 a 0 1k\n.control\nset filetype=binary\ntran 10p 5n\nwrite t.raw v(a)\n.endc\n.end\n"
    (tmp_path / "t.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True)
    raw = run.read_raw(tmp_path / "t.raw")
    assert set(raw) == {"time", "v(a)"}
    assert np.max(np.abs(raw["v(a)"] - np.sin(2 * np.pi * 1e9 * raw["time"]))) < 1e-6
