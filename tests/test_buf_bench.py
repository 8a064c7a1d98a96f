"""Duty bench band search and lane readings on known answers"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import buf  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 1e-9
EDGE = 40e-12
COMMON = 1.5
AMPLITUDE = 0.3


def trapezoid(t, high, period=PERIOD, edge=EDGE):
    """Between -1 and +1, crossing zero at the middle of each edge, `high` apart."""
    phase = np.mod(t, period)
    return 2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)) - 1


def lanes(share, cycles=40):
    """A lane pair whose OUTP is high for `share` of each period, OUTN its complement."""
    t = np.arange(0, cycles * PERIOD, 2e-12)
    wave = AMPLITUDE * trapezoid(t, share * PERIOD)
    return t, COMMON + wave, COMMON - wave


def walk(found, bands):
    """Run the bench's search over a table of band frequencies; return the band and the checks."""
    found, checked = dict(found), []
    while (band := buf.next_band(found)) is not None:
        checked.append(band)
        found[band] = bands[band]
    return buf.nearest(found), checked


# a ring whose bands rise 2.2 % a step from 850 MHz
STEADY = {b: 850e6 * 1.022 ** b for b in range(16)}


# differential duty
@pytest.mark.parametrize("share", [0.47, 0.53])
def test_differential_duty_reads_back(share):
    t, clkp, clkn = lanes(share)
    read = buf.lane_duties(t, clkp, clkn, 2e-9)["duty"]
    print(f"* OUTP high {100 * share:.0f} % of a period reads {read:.3f} %")
    assert read == pytest.approx(100 * share, abs=0.02)


# swapped lanes
def test_swapped_lanes_read_the_complement():
    t, clkp, clkn = lanes(0.47)
    assert buf.lane_duties(t, clkn, clkp, 2e-9)["duty"] == pytest.approx(53, abs=0.02)


# each side through its own mean
def test_single_ended_duty_crosses_its_own_mean():
    # The mean of a 47 % wave lies under its middle, so each side's crossings move along its
    # edges: the high time grows by EDGE x (1 - 2 x 0.47) on OUTP and shrinks as much on OUTN.
    t, clkp, clkn = lanes(0.47)
    read = buf.lane_duties(t, clkp, clkn, 2e-9)
    shift = 100 * EDGE / PERIOD * (1 - 2 * 0.47)
    print(f"* single-ended {read['duty_p']:.3f} % and {read['duty_n']:.3f} %, expected 47 % +-{shift:.2f}")
    assert read["duty_p"] == pytest.approx(47 + shift, abs=0.02)
    assert read["duty_n"] == pytest.approx(53 - shift, abs=0.02)


# a run that ends inside a cycle
def test_a_part_cycle_at_the_end_leaves_the_mean_alone():
    t, clkp, clkn = lanes(0.47, cycles=30.5)
    read = buf.lane_duties(t, clkp, clkn, 2e-9)
    shift = 100 * EDGE / PERIOD * (1 - 2 * 0.47)
    assert read["duty_p"] == pytest.approx(47 + shift, abs=0.02)
    assert read["duty_n"] == pytest.approx(53 - shift, abs=0.02)


# a skewed side moves the differential duty
def test_a_late_falling_edge_on_one_side():
    t = np.arange(0, 40 * PERIOD, 2e-12)
    clkp = COMMON + AMPLITUDE * trapezoid(t, 0.50 * PERIOD)
    clkn = COMMON - AMPLITUDE * trapezoid(t, 0.54 * PERIOD)
    read = buf.lane_duties(t, clkp, clkn, 2e-9)
    # OUTP - OUTN falls through zero midway between the two falling edges
    assert read["duty"] == pytest.approx(52, abs=0.05)
    assert read["duty_p"] == pytest.approx(50, abs=0.02)


# missing or short waveforms
@pytest.mark.parametrize("case", ["after_the_run", "too_few_cycles", "flat", "nan"])
def test_a_missing_or_short_lane_wave_fails(case):
    t, clkp, clkn = lanes(0.5)
    t_from = 2e-9
    if case == "after_the_run":
        t_from = t[-1] + 1e-9
    elif case == "too_few_cycles":
        keep = t < 20 * PERIOD
        t, clkp, clkn = t[keep], clkp[keep], clkn[keep]
    elif case == "flat":
        clkp = np.full_like(t, COMMON)
    elif case == "nan":
        clkn = clkn.copy()
        clkn[len(t) // 2] = np.nan
    with pytest.raises(BenchError):
        buf.lane_duties(t, clkp, clkn, t_from)


# lesser swing of the two sides
def test_lane_swing_takes_the_lesser_side_in_either_order():
    t, clkp, clkn = lanes(0.5)
    small = COMMON + 0.5 * (clkn - COMMON)
    assert buf.lane_swing(t, clkp, small, 2e-9) == pytest.approx(AMPLITUDE, rel=1e-6)
    assert buf.lane_swing(t, small, clkp, 2e-9) == pytest.approx(AMPLITUDE, rel=1e-6)


# nearest band, above and below
@pytest.mark.parametrize("found, best", [({3: 990e6, 4: 1015e6}, 3), ({3: 985e6, 4: 1010e6}, 4),
                                         ({4: 1010e6, 3: 985e6}, 4), ({4: 1015e6, 3: 990e6}, 3)])
def test_nearest_band_in_either_order(found, best):
    assert buf.nearest(found) == best


# search from a good guess
def test_a_right_guess_needs_no_more_runs():
    guess = 7
    band, checked = walk({b: STEADY[b] for b in (6, 7, 8)}, STEADY)
    print(f"* band {band} at {STEADY[band] / 1e6:.1f} MHz after {checked} checks")
    assert band == guess == min(STEADY, key=lambda b: abs(STEADY[b] - 1e9))
    assert checked == []


# search from a guess three bands off, either way
@pytest.mark.parametrize("guess", [4, 10])
def test_a_far_guess_walks_to_the_nearest_band(guess):
    band, checked = walk({b: STEADY[b] for b in (guess - 1, guess, guess + 1)}, STEADY)
    print(f"* from band {guess}: band {band} after checks {checked}")
    assert band == 7
    assert len(checked) <= 2


# uneven steps and the ends of the bank
def test_uneven_bands_and_the_top_band():
    uneven = {12: 936.7e6, 13: 943.2e6, 14: 972.5e6, 15: 988.8e6}
    assert walk({b: uneven[b] for b in (12, 13, 14)}, uneven) == (15, [15])
    slow = {b: 600e6 + 10e6 * b for b in range(16)}
    assert walk({b: slow[b] for b in (14, 15)}, slow) == (15, [])
    fast = {b: 1100e6 + 10e6 * b for b in range(16)}
    assert walk({b: fast[b] for b in (0, 1)}, fast) == (0, [])


def test_no_band_fails():
    with pytest.raises(BenchError):
        buf.next_band({})
