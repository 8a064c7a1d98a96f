"""Ring settling measures on waveforms with known answers"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from spice import BenchError  # noqa: E402

F_BEFORE, F_AFTER, TAU = 1.0e9, 0.9e9, 40e-9
T_SWITCH, T_END = 80e-9, 600e-9
SETTLED = {"t_s": [0.0, 1e-9], "residual": [1.0, 0.0], "tail": {"amplitude": 0.0, "tau_s": 1e-9, "reach_s": 1.0}}


def phase(t, f_before=F_BEFORE, f_after=F_AFTER, tau=TAU, t_switch=T_SWITCH):
    """Cycles of a ring at f_before that switches at t_switch and settles to f_after with
    time constant tau."""
    t = np.asarray(t, float)
    late = np.maximum(t - t_switch, 0.0)
    return (f_before * np.minimum(t, t_switch) + f_after * late
            + (f_before - f_after) * tau * (1 - np.exp(-late / tau)))


def frequency(t, f_before=F_BEFORE, f_after=F_AFTER, tau=TAU, t_switch=T_SWITCH):
    t = np.asarray(t, float)
    return np.where(t < t_switch, f_before, f_after + (f_before - f_after) * np.exp(-(t - t_switch) / tau))


def uneven_grid(t_end, seed=3, per_ns=40):
    """Sample times on an uneven grid, as the simulator's, from 0 to t_end."""
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0, t_end, int(per_ns * t_end * 1e9)))
    return np.concatenate([[0.0], inner, [t_end]])


def ring(t, cycles, amplitude=0.3):
    return amplitude * np.sin(2 * np.pi * cycles)


def window_mean(t, f, **shape):
    """The mean frequency over READ_CYCLES periods centred on t, from the exact phase."""
    half = settle.READ_CYCLES / 2 / f
    return (phase(t + half, **shape) - phase(t - half, **shape)) / (2 * half)


def edges_of(**shape):
    t = uneven_grid(T_END)
    return settle.ring_edges(t, ring(t, phase(t, **shape)))


def test_settled_readings_before_and_after_a_switch():
    print("* a 10 % step down settling with a 40 ns time constant, on an uneven grid")
    edges = edges_of()
    assert settle.settled_before(edges, T_SWITCH) == pytest.approx(F_BEFORE, rel=2e-5)
    assert settle.settled_before(edges, T_END) == pytest.approx(F_AFTER, rel=2e-5)


def test_error_when_the_window_opens():
    edges = edges_of()
    t_open = T_SWITCH + settle.WAIT_CYCLES / settle.F_REF
    f_open = settle.frequency_at(edges, t_open)
    # the crossings sit on whole cycles of the exact phase
    assert phase(edges) == pytest.approx(np.round(phase(edges)), abs=5e-3)
    # the reading's middle is within half a cycle of the opening: 1.3 % of the residual
    expected = window_mean(t_open, frequency(t_open))
    assert f_open - F_AFTER == pytest.approx(expected - F_AFTER, rel=0.015)
    # 128 ns is 3.2 time constants: 4.08 % of the step left, 0.45 % of 0.9 GHz, 29 % of a count
    pct = settle.count_pct(f_open, F_AFTER)
    assert pct == pytest.approx(100 * 64 * 0.1e9 * math.exp(-3.2) / F_AFTER, rel=0.03)


def test_residual_curve_follows_the_time_constant():
    edges = edges_of()
    curve = settle.settle_curve(edges, T_SWITCH, F_BEFORE, F_AFTER)
    t, residual = np.array(curve["t_s"]), np.array(curve["residual"])
    assert t[0] == 0 and residual[0] == 1
    assert np.all(np.diff(t) > 0)
    late = t > 5e-9
    assert residual[late] == pytest.approx(np.exp(-t[late] / TAU), abs=5e-3)


def test_twice_the_step_twice_the_error_same_residual():
    print("* the same settling with the step doubled")
    t_open = T_SWITCH + settle.WAIT_CYCLES / settle.F_REF
    one = edges_of()
    two = edges_of(f_before=F_AFTER + 2 * (F_BEFORE - F_AFTER))
    pct_one = settle.count_pct(settle.frequency_at(one, t_open), F_AFTER)
    pct_two = settle.count_pct(settle.frequency_at(two, t_open), F_AFTER)
    assert pct_two == pytest.approx(2 * pct_one, rel=0.03)
    a = settle.settle_curve(one, T_SWITCH, F_BEFORE, F_AFTER)
    b = settle.settle_curve(two, T_SWITCH, F_AFTER + 2 * (F_BEFORE - F_AFTER), F_AFTER)
    n = min(len(a["t_s"]), len(b["t_s"]))
    assert np.interp(a["t_s"][5:n], b["t_s"], b["residual"]) == pytest.approx(a["residual"][5:n], abs=5e-3)


def test_a_frequency_twice_the_settled_one_is_64_counts():
    assert settle.count_pct(2e9, 1e9) == pytest.approx(6400)
    assert settle.count_pct(0.5e9, 1e9) == pytest.approx(-3200)


def test_start_curve_is_minus_one_until_the_ring_runs():
    print("* a ring that starts 300 ns after PDB at 90 % of its settled frequency")
    t = uneven_grid(600e-9)
    t_run = 300e-9
    cycles = 0.9e9 * np.maximum(t - t_run, 0)
    # before it runs the output only chatters, far inside the gate
    x = np.where(t < t_run, 1e-3 * np.sin(2 * np.pi * 12.5e9 * t), ring(t, cycles))
    edges = settle.ring_edges(t, x)
    assert edges[0] >= t_run
    run = {"edges": edges, "t_switch": 1.0}          # no band switch inside the run
    curve = settle.model_start_curve(run, 1.1e9, 1e9, SETTLED)
    assert curve["error"][:2] == [-1.0, -1.0]
    # the first edge that the gate lets through ends the ring's first whole cycle
    assert curve["t_s"][1] == pytest.approx(t_run + 1 / 0.9e9 - 1e-9, abs=0.05e-9)
    assert curve["error"][2:] == pytest.approx([-0.1] * (len(curve["error"]) - 2), abs=3e-4)


def test_a_ring_that_never_runs_gives_no_edges():
    t = uneven_grid(100e-9)
    edges = settle.ring_edges(t, 1e-3 * np.sin(2 * np.pi * 12.5e9 * t))
    assert len(edges) == 0
    with pytest.raises(BenchError):
        settle.settled_before(edges, 100e-9)
    with pytest.raises(BenchError):
        settle.model_start_curve({"edges": edges, "t_switch": 1.0}, 1e9, 1e9, SETTLED)


def test_the_model_start_takes_out_the_reset_bands_switch():
    print("* PDB at 1 ns, band 0 at 0.9 GHz, band 8 at 1 GHz from 200 ns with a 40 ns residual")
    t = uneven_grid(T_END)
    shape = dict(f_before=0.9e9, f_after=1.0e9, tau=TAU, t_switch=200e-9)
    edges = settle.ring_edges(t, ring(t, phase(t, **shape)))
    residual = {"t_s": list(np.linspace(0, 1e-6, 2001)), "residual": list(np.exp(-np.linspace(0, 1e-6, 2001) / TAU))}
    curve = settle.model_start_curve({"edges": edges, "t_switch": 200e-9}, 1.0e9, 0.9e9, residual)
    late = np.array(curve["t_s"]) > 60e-9
    # an exact exponential residual leaves nothing of the switch, before or after it
    assert np.max(np.abs(np.array(curve["error"])[late])) < 2e-3


@pytest.mark.parametrize("t, x", [
    ([], []),
    ([0.0, 1e-9, 2e-9], [0.1, -0.1]),
    ([0.0, 1e-9, 1e-9], [0.1, -0.1, 0.1]),
    ([0.0, 2e-9, 1e-9], [0.1, -0.1, 0.1]),
    ([0.0, 1e-9, 2e-9], [0.1, float("nan"), 0.1]),
    ([[0.0, 1e-9], [2e-9, 3e-9]], [[0.1, -0.1], [0.1, -0.1]]),
])
def test_a_garbled_waveform_fails(t, x):
    with pytest.raises(BenchError):
        settle.ring_edges(t, x)


def test_readings_past_the_run_fail():
    edges = edges_of()
    with pytest.raises(BenchError):
        settle.frequency_at(edges, T_END - 2e-9)
    with pytest.raises(BenchError):
        settle.frequency_at(edges, 3e-9)
    with pytest.raises(BenchError):
        settle.settled_before(edges, 20e-9)


def test_a_switch_without_a_step_fails():
    with pytest.raises(BenchError):
        settle.settle_curve(edges_of(), T_SWITCH, F_AFTER, F_AFTER)


def test_stop_is_a_quarter_step_past_the_grid():
    step = 40e-12
    stop = settle.stop_time(1.1e-6, step)
    assert stop / step - math.floor(stop / step) == pytest.approx(0.25, abs=1e-6)
    assert stop >= 1.1e-6


def test_tail_fit_finds_a_known_exponential():
    # -0.6 % decaying with 700 ns, read every 8 ns over the run's last microsecond
    t = np.arange(0.0, 2.9e-6, 8e-9)
    error = -0.006 * np.exp(-t / 0.7e-6)
    amplitude, tau, rms = settle.fit_tail(t, error, t[-1])
    assert amplitude == pytest.approx(-0.006 * math.exp(-t[-1] / 0.7e-6), rel=0.02)
    assert tau == pytest.approx(0.7e-6, rel=0.02)
    assert rms < 1e-6


def test_tail_fit_of_a_settled_ring_is_nothing():
    t = np.arange(0.0, 1.5e-6, 8e-9)
    amplitude, _, rms = settle.fit_tail(t, np.zeros_like(t), t[-1])
    assert amplitude == 0.0 and rms == 0.0


def test_a_tail_that_misses_the_run_fails():
    # a ring that jumps 0.2 % half way through the last microsecond follows no exponential
    t = np.arange(0.0, 2.9e-6, 8e-9)
    error = np.where(t < 2.4e-6, -0.002, 0.0)
    curve = {"t_s": list(t), "error": list(error)}
    with pytest.raises(BenchError, match="tail fit misses"):
        settle.with_tail(curve, "error", t[-1], 1.0, "test start")


def test_a_tail_is_bounded_in_frequency_not_in_residual():
    # a residual that drops 20 % of a 1 % step at once misses an exponential by about 0.06 % of
    # the frequency, over the bound; of a 0.01 % step, by 0.0006 %
    t = np.arange(0.0, 1.5e-6, 8e-9)
    residual = np.where(t < 1.0e-6, 0.2, 0.0)
    curve = {"t_s": list(t), "residual": list(residual)}
    with pytest.raises(BenchError, match="tail fit misses"):
        settle.with_tail(curve, "residual", t[-1], 0.01, "test switch")
    found = settle.with_tail(curve, "residual", t[-1], 0.0001, "test switch")
    assert found["tail"]["reach_s"] == settle.TAIL_REACH


def test_too_few_readings_for_a_tail_fail():
    t = np.linspace(0.0, 2e-6, 6)
    with pytest.raises(BenchError, match="under 8 readings"):
        settle.fit_tail(t, np.zeros_like(t), t[-1])
