"""Loop model tests"""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import pumptable, search, sizing, step, usage  # noqa: E402
from model.params import ParamError, parse  # noqa: E402
from model.zdomain import LoopModel, resistor_transfers, transimpedance  # noqa: E402

FILTER = dict(r1_ohm=12.5e3, c1_f=50.9e-12, c2_f=0.95e-12, r3_ohm=10e3, c3_f=0.30e-12)


def corner_params(step_ratio=1.05, f0=760e6, kvco=300e6, icp=(25e-6, 50e-6, 100e-6, 200e-6), temp=27.0, name="tt",
                  tuning=None, vco=None):
    """A parameter file with straight tuning lines: band k at f0 step^k at VMID, gain kvco,
    and an instant control path unless `tuning` is given; `vco` adds to its vco section."""
    f = [[f0 * step_ratio ** k + kvco * (v - 0.7) for v in (0.4, 0.7, 1.0)] for k in range(16)]
    return parse(dict(corner=name, temp_c=temp, vdd_v=1.8, n_div=16, vmid_v=0.7, window_v=[0.4, 1.0],
                      vco={"vctrl_v": [0.4, 0.7, 1.0], "f_hz": f, **(vco or {})},
                      tuning=tuning or {"direct": 1.0, "branches": []},
                      pump={str(c): {"up_a": i, "dn_a": i} for c, i in enumerate(icp)},
                      filter=FILTER, pfd={"reset_s": 300e-12}, bias={"settle_s": 0.5e-6}, noise={},
                      source={"commit": "abc1234"}))


# --------------------------------------------------------------------------- sampled loop

def test_sampled_loop_equals_the_sum_of_its_images():
    model = LoopModel(FILTER, 57e-6, 270e6, 16, 62.5e6)
    f = np.array([1e4, 3e5, 2e6, 9e6, 3e7])
    assert np.allclose(model.sampled(f), model.sampled_by_aliases(f), rtol=1e-4)


def test_slow_control_path_is_in_the_sampled_loop_and_its_images():
    tuning = {"direct": 0.1, "branches": [{"share": 0.7, "tau_s": [20e-9, 8e-9]}, {"share": 0.2, "tau_s": [90e-9]}]}
    model = LoopModel(FILTER, 57e-6, 270e6, 16, 62.5e6, tuning)
    f = np.array([1e4, 3e5, 2e6, 9e6, 3e7])
    assert np.allclose(model.sampled(f), model.sampled_by_aliases(f), rtol=1e-4)


def test_control_path_poles_cost_their_phase_at_crossover():
    # Each pole costs atan(2 pi fc tau) of phase where the loop crosses unity; with no direct
    # share the two poles' lag adds to the sampler's.
    flt = dict(r1_ohm=10e3, c1_f=100e-12, c2_f=1e-18, r3_ohm=1e-3, c3_f=1e-18)
    plain = LoopModel(flt, 20e-6, 100e6, 16, 5e9)
    tau = (2e-9, 1e-9)
    lagged = LoopModel(flt, 20e-6, 100e6, 16, 5e9, {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": list(tau)}]})
    pm, fc = lagged.phase_margin()
    lead = math.degrees(math.atan(2 * math.pi * fc * 10e3 * 100e-12))
    lag = sum(math.degrees(math.atan(2 * math.pi * fc * t)) for t in tau)
    assert pm == pytest.approx(lead - lag, abs=0.5)
    assert pm < plain.phase_margin()[0]
    assert lagged.peaking_db() > plain.peaking_db()


def test_control_path_gives_its_step_response_in_time():
    # VCTRL stepped with the pump off and the filter's own time constants far longer: the
    # ring's control follows d + (1 - d) times the two-pole step response, with
    # (tau1 e^-t/tau1 - tau2 e^-t/tau2) / (tau1 - tau2) of the step left to go.
    from model.loop import Filter
    d, tau1, tau2 = 0.2, 30e-9, 10e-9
    slow = Filter(1e12, 1.0, 1.0, 1e12, 1.0, {"direct": d, "branches": [{"share": 1 - d, "tau_s": [tau1, tau2]}]})
    x = np.array([0.7, 0.8, 0.8, 0.7, 0.7])
    for t in (5e-9, 20e-9, 60e-9):
        left = (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)
        assert slow.control(slow.step(x, 0.0, t)) == pytest.approx(0.7 + 0.1 * (d + (1 - d) * (1 - left)), rel=1e-6)
    # a slow branch beside the chain adds its own first-order share
    both = Filter(1e12, 1.0, 1.0, 1e12, 1.0, {"direct": d, "branches": [{"share": 0.5, "tau_s": [tau1, tau2]},
                                                                      {"share": 0.3, "tau_s": [100e-9]}]})
    start = np.array([0.7, 0.8, 0.8] + [0.7] * both.poles)
    for t in (5e-9, 20e-9, 60e-9):
        left = (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)
        share = d + 0.5 * (1 - left) + 0.3 * (1 - math.exp(-t / 100e-9))
        assert both.control(both.step(start, 0.0, t)) == pytest.approx(0.7 + 0.1 * share, rel=1e-6)
    # two equal poles: (1 + t/tau) e^-t/tau of the step left to go
    equal = Filter(1e12, 1.0, 1.0, 1e12, 1.0, {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [tau2, tau2]}]})
    for t in (5e-9, 20e-9):
        left = (1 + t / tau2) * math.exp(-t / tau2)
        assert equal.control(equal.step(x, 0.0, t)) == pytest.approx(0.7 + 0.1 * (1 - left), rel=1e-4)


def test_ringing_control_path_in_time_and_in_the_sampled_loop():
    # a second-order section of damping 0.3: 1 - e^-zeta w0 t (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t)
    from model.loop import Filter
    from model.zdomain import tuning_transfer
    f0, zeta = 50e6, 0.3
    w0 = 2 * math.pi * f0
    damped = w0 * math.sqrt(1 - zeta ** 2)
    ringing = {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [1e-15], "resonance": [f0, zeta]}]}
    slow = Filter(1e6, 1e-6, 1e-6, 1e6, 1e-6, ringing)
    x = slow.rest(0.7)
    assert list(x) == pytest.approx([0.7, 0.7, 0.7, 0.7, 0.0, 0.7])
    x[1:3] = 0.8
    for t in (5e-9, 10e-9, 30e-9):
        reached = 1 - math.exp(-zeta * w0 * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t))
        assert slow.control(slow.step(x, 0.0, t)) == pytest.approx(0.7 + 0.1 * reached, abs=1e-5)
    # the transfer peaks near w0 by 1 / (2 zeta sqrt(1 - zeta^2)) and is 1 at DC
    peak = np.abs(tuning_transfer(2j * math.pi * np.array([0.0, f0 * math.sqrt(1 - 2 * zeta ** 2)]), ringing))
    assert peak[0] == pytest.approx(1.0) and peak[1] == pytest.approx(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)), rel=1e-6)
    # the sampled loop takes it like a pole: far above the loop it costs a little phase, no more
    plain = LoopModel(FILTER, 57e-6, 270e6, 16, 62.5e6)
    rung = LoopModel(FILTER, 57e-6, 270e6, 16, 62.5e6, ringing)
    assert rung.bandwidth() == pytest.approx(plain.bandwidth(), rel=0.05)
    assert rung.peaking_db() >= plain.peaking_db()


@pytest.mark.parametrize("resonance", [[50e6], [50e6, -0.3], [0.0, 0.3], ["50e6", 0.3], [50e6, float("nan")]])
def test_garbled_resonance_fails(resonance):
    tuning = {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [1e-9], "resonance": resonance}]}
    with pytest.raises(ParamError):
        corner_params(tuning=tuning)
    good = corner_params(tuning={"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [1e-9], "resonance": [50e6, 0.3]}]})
    assert good.tuning["branches"][0]["resonance"] == [50e6, 0.3]


def test_second_order_loop_bandwidth_against_its_closed_form():
    # With C2, C3 and R3 negligible the loop is type II of second order:
    # wn^2 = K / C1, 2 zeta wn = K R1, K = Icp Kvco / N; its -3 dB frequency is
    # wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)). A fast reference makes sampling negligible.
    flt = dict(r1_ohm=10e3, c1_f=100e-12, c2_f=1e-18, r3_ohm=1e-3, c3_f=1e-18)
    icp, kvco, n = 20e-6, 100e6, 16
    k = icp * kvco / n
    wn = math.sqrt(k / flt["c1_f"])
    zeta = k * flt["r1_ohm"] / (2 * wn)
    expect = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    model = LoopModel(flt, icp, kvco, n, 5e9)
    assert model.bandwidth() == pytest.approx(expect, rel=0.01)


def test_sampling_takes_half_a_period_of_phase():
    flt = dict(r1_ohm=10e3, c1_f=100e-12, c2_f=1e-18, r3_ohm=1e-3, c3_f=1e-18)
    fast = LoopModel(flt, 20e-6, 100e6, 16, 5e9)
    slow = LoopModel(flt, 20e-6, 100e6, 16, 25e6)
    pm_fast, fc = fast.phase_margin()
    pm_slow, fc_slow = slow.phase_margin()
    lag = math.degrees(math.pi * fc_slow / 25e6)
    assert pm_fast == pytest.approx(math.degrees(math.atan(2 * math.pi * fc * 10e3 * 100e-12)), abs=0.3)
    assert pm_slow == pytest.approx(pm_fast - lag, abs=1.0)
    assert pm_slow < pm_fast


def test_bandwidth_grows_with_the_loop_gain_and_damping_with_it():
    # damping grows as the square root of the gain while the crossover stays well under the
    # C2 pole, so the low-gain loop peaks more
    low = LoopModel(FILTER, 25e-6, 300e6, 16, 62.5e6)
    high = LoopModel(FILTER, 100e-6, 300e6, 16, 62.5e6)
    assert high.bandwidth() > 2 * low.bandwidth()
    assert low.peaking_db() > high.peaking_db()
    assert 1.5e6 < LoopModel(FILTER, 50e-6, 300e6, 16, 62.5e6).bandwidth() < 4.5e6


def test_resistor_transfers_against_a_nodal_solve():
    s = 2j * math.pi * 3e6
    r1, c1, c2, r3, c3 = (FILTER[k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))
    got1, got3 = resistor_transfers(s, r1, c1, c2, r3, c3)

    def vctrl(e1, e3):
        # nodes VCP, N1, VCTRL; sources in series with R1 (VCP side) and R3 (VCP side)
        g1, g3 = 1 / r1, 1 / r3
        a = np.array([[g1 + s * c2 + g3, -g1, -g3], [-g1, g1 + s * c1, 0], [-g3, 0, g3 + s * c3]])
        b = np.array([g1 * e1 + g3 * e3, -g1 * e1, -g3 * e3])
        return np.linalg.solve(a, b)[2]

    assert abs(got1) == pytest.approx(abs(vctrl(1, 0)), rel=1e-9)
    assert abs(got3) == pytest.approx(abs(vctrl(0, 1)), rel=1e-9)
    assert abs(transimpedance(s, r1, c1, c2, r3, c3)) > 0


def test_edge_jitter_in_the_band_is_n_squared_over_the_reference():
    model = LoopModel(FILTER, 50e-6, 300e6, 16, 62.5e6)
    sigma = 1e-12
    got = model.output_from_edges(np.array([1e4]), sigma)[0]
    theta = 2 * math.pi * 62.5e6 * sigma
    assert got == pytest.approx(2 * 16 ** 2 * theta ** 2 / 62.5e6, rel=1e-3)


def test_ring_noise_is_taken_away_in_the_band_and_kept_outside():
    model = LoopModel(FILTER, 50e-6, 300e6, 16, 62.5e6)
    ring = lambda x: 1e2 / np.asarray(x, float) ** 2
    out = model.output_from_ring(np.array([1e4, 1e8]), ring)
    assert out[0] < 1e-3 * ring(1e4)
    assert out[1] == pytest.approx(ring(1e8), rel=0.2)


def test_bad_loop_values_fail():
    with pytest.raises(ValueError):
        LoopModel(FILTER, 0.0, 300e6, 16, 62.5e6)
    with pytest.raises(ValueError):
        LoopModel(FILTER, 50e-6, float("nan"), 16, 62.5e6)
    with pytest.raises(KeyError):
        LoopModel({"r1_ohm": 1e3}, 50e-6, 300e6, 16, 62.5e6)


def test_loop_follows_the_band_curve_and_the_filter():
    from model.loop import Loop
    params = corner_params()
    loop = Loop(params, band=5, pump=1, vctrl=0.55)
    for v in (0.3, 0.55, 0.8, 1.2):
        assert loop.frequency(v) == pytest.approx(float(params.f_vco(5, v)), rel=1e-12)
    # a held pump current puts its charge on the three capacitors
    start = np.array([0.7] * (3 + loop.filter.poles))
    x = loop.filter.step(start, 50e-6, 1e-7)
    caps = np.array([FILTER["c1_f"], FILTER["c2_f"], FILTER["c3_f"]])
    assert caps @ (x[:3] - start[:3]) == pytest.approx(50e-6 * 1e-7, rel=1e-9)
    assert np.allclose(loop.filter.step(x, 0.0, 1e-9), loop.filter.step(x, 0.0, 1e-9))


# --------------------------------------------------------------------------- search and lock

def test_edges_between_counts_rising_edges():
    assert search.edges_between(0.0, 16.0, 16) == 1        # one rise at 8
    assert search.edges_between(8.0, 24.0, 16) == 1        # the rise at 8 counts, 24 does not
    assert search.edges_between(8.5, 24.5, 16) == 1
    assert search.edges_between(0.0, 1024.0, 16) == 64


def test_search_counts_and_keeps_bits():
    f_ref = 62.5e6
    f_bands = [700e6 * 1.05 ** k for k in range(16)]
    band, counts, trials, _ = search.band_search(f_bands, f_ref, 16)
    assert [t[0] for t in trials[:4]] == [8, 4, 6, 7]      # 8 too fast, then 4, 6, 7 under 64
    assert len(trials) == 5
    # the target 1 GHz lies between bands 7 (985 MHz) and 8 (1034 MHz); band 7 is nearer
    assert band == 7
    assert counts[7] in (63, 64) and counts[8] in (66, 67)


@pytest.mark.parametrize("nearer_up", [False, True])
def test_search_keeps_whichever_band_is_nearer_in_both_orders(nearer_up):
    f_ref = 62.5e6
    target = 16 * f_ref
    # bands 5 and 6 around the target: one 1 % slow (count 63), the other 4 % fast (count 66),
    # or 4 % slow and 1 % fast
    below, above = (0.99, 1.04) if not nearer_up else (0.96, 1.01)
    f_bands = [target * below * 0.95 ** (5 - k) for k in range(6)] + [target * above * 1.05 ** (k - 6) for k in range(6, 16)]
    band, counts, _, _ = search.band_search(f_bands, f_ref, 16)
    assert band == (6 if nearer_up else 5)


def test_search_tie_goes_to_the_upper_band_as_in_the_logic():
    f_ref = 62.5e6
    target = 16 * f_ref
    # bands 5 and 6 count 62 and 66: equally far from 64
    f_bands = [target * 62 / 64 * 0.95 ** (5 - k) for k in range(6)] + [target * 66 / 64 * 1.05 ** (k - 6) for k in range(6, 16)]
    band, counts, _, _ = search.band_search(f_bands, f_ref, 16)
    assert (counts[5], counts[6]) == (62, 66)
    assert band == 6


def test_band_fifteen_under_the_target_ends_after_four_windows():
    f_ref = 62.5e6
    band, counts, trials, _ = search.band_search([0.9e9] * 16, f_ref, 16)
    assert band == 15 and len(trials) == 4


def test_search_needs_sixteen_bands():
    with pytest.raises(ValueError):
        search.band_search([1e9] * 15, 62.5e6, 16)
    with pytest.raises(ValueError):
        search.band_search([1e9] * 15 + [float("nan")], 62.5e6, 16)


def test_search_windows_open_where_the_logic_opens_them():
    # The logic reads the count 2.5 cycles after its falling-edge sample, and waits LAG_CYCLES
    # after WAIT_CYCLES to take it
    text = (Path(__file__).resolve().parent.parent / "rtl" / "sicring_band_search.sv").read_text()
    value = {name: int(number) for name, number in re.findall(r"(WAIT_CYCLES|COUNT_CYCLES|LAG_CYCLES)\s*=\s*(\d+)", text)}
    assert value["WAIT_CYCLES"] == search.WAIT_CYCLES
    assert value["COUNT_CYCLES"] == search.COUNT_CYCLES
    assert value["WAIT_CYCLES"] + value["LAG_CYCLES"] - 2.5 == search.OPEN_CYCLES == 8.5
    assert value["WAIT_CYCLES"] + value["LAG_CYCLES"] + value["COUNT_CYCLES"] == search.TRIAL_CYCLES == 75


# --------------------------------------------------------------------------- settling after a switch

def decay(tau, points=2000, span=20):
    """A residual of exp(-t/tau), sampled finely, and its exact tail to a second."""
    t = np.linspace(0.0, span * tau, points)
    return {"t_s": list(t), "residual": list(np.exp(-t / tau)),
            "tail": {"amplitude": math.exp(-span), "tau_s": tau, "reach_s": 1.0}}


def settle_params(settle=None, start=None):
    extra = {}
    if settle is not None:
        extra["settle"] = settle
    if start is not None:
        extra["start"] = start
    return corner_params(vco=extra)


def test_ring_cycles_after_a_switch_against_the_exponential():
    # A step d at t = 0 settling as exp(-t/tau) adds d tau (e^-a/tau - e^-b/tau) cycles
    # between a and b
    from model.params import curve
    f, d, period = 1e9, -500e6, 16e-9
    a, b = 8.5 * period, 72.5 * period
    for tau in (128e-9, 256e-9):
        residual = curve(decay(tau), "residual", "test")
        got = search.ring_cycles(f, [(0.0, d)], a, b, residual)
        assert got == pytest.approx(f * (b - a) + d * tau * (math.exp(-a / tau) - math.exp(-b / tau)), abs=1e-3)
    short = search.ring_cycles(f, [(0.0, d)], a, b, curve(decay(128e-9), "residual", "test"))
    long = search.ring_cycles(f, [(0.0, d)], a, b, curve(decay(256e-9), "residual", "test"))
    assert long < short - 50
    # no curve: the settled frequency alone
    assert search.ring_cycles(f, [(0.0, d)], a, b) == pytest.approx(f * (b - a))


def test_ring_cycles_after_pdb_follow_the_start_error():
    from model.params import curve
    start = curve({"t_s": [0.0, 1e-6, 2e-6, 3e-6], "error": [-0.1, -0.1, 0.0, 0.0]}, "error", "test", floor=-1.0)
    # 10 % slow for 1 us, then back over 1 us (5 % on average), then settled
    got = search.ring_cycles(1e9, [], 0.0, 3e-6, start=start, pdb_at=0.0)
    assert got == pytest.approx(1e9 * (3e-6 - 0.1e-6 - 0.05e-6), rel=1e-12)


def test_search_count_error_of_a_slow_switch_by_hand():
    # From band 0 (500 MHz) to band 8 (1 GHz) at 62.5 MHz, the ring's phase 4 cycles at the
    # switch. Settled, the window opens at phase 4 + 136 = 140 and closes 1024 later: DIV's
    # rises at 8 + 16 k in it number 64. With tau = 8 periods the ring loses
    # 500e6 tau (1 - e^-8.5/8) = 41.88 cycles before the window and 22.11 in it, so the window
    # spans phases 98.12 to 1100.01 and counts 63; with twice tau it loses 52.75 and 73.87,
    # spans 87.25 to 1037.38 and counts 60.
    period = 16e-9
    f_bands = [500e6] + [1e9 * 1.03 ** (k - 8) for k in range(1, 16)]
    from model.params import curve
    first = {}
    for name, settle in (("settled", None), ("tau", curve(decay(8 * period), "residual", "test")),
                         ("twice tau", curve(decay(16 * period), "residual", "test"))):
        _, _, trials, _ = search.band_search(f_bands, 1 / period, 16, phase=4.0, settle=settle)
        first[name] = trials[0]
    assert first == {"settled": (8, 64), "tau": (8, 63), "twice tau": (8, 60)}


def test_settle_and_start_are_parsed_and_optional():
    params = settle_params(settle={"t_s": [0, 1e-9, 3e-9], "residual": [1.0, 0.5, 0.1]},
                           start={"t_s": [0, 1e-6], "error": [-1.0, -0.02]})
    assert params.vco_settle(0.5e-9) == pytest.approx(0.75)
    assert params.vco_start(0.5e-6) == pytest.approx(-0.51)
    plain = settle_params()
    assert plain.vco_settle is None and plain.vco_start is None
    from model.params import load
    old = load(Path(__file__).resolve().parent / "cases" / "loop_tt.json", need=("vco",))
    assert old.vco_settle is None and old.vco_start is None


def test_a_read_past_a_curves_end_fails():
    # A run that ended before its ring settled says nothing of the ring after its end
    params = settle_params(settle={"t_s": [0, 1e-9, 3e-9], "residual": [1.0, 0.5, 0.1]},
                           start={"t_s": [0, 1e-6], "error": [-1.0, -0.02]})
    with pytest.raises(ParamError, match="vco.settle.*past its end"):
        params.vco_settle(3.5e-9)
    with pytest.raises(ParamError, match="vco.start.*past its end"):
        params.vco_start(np.array([0.5e-6, 2e-6]))
    # and the search, which reads the curves over every window, refuses them
    f_bands = [1e9 * 1.03 ** (k - 8) for k in range(16)]
    with pytest.raises(ParamError, match="past its end"):
        search.band_search(f_bands, 62.5e6, 16, settle=params.vco_settle)
    with pytest.raises(ParamError, match="past its end"):
        search.band_search(f_bands, 62.5e6, 16, start=params.vco_start)


def test_a_fitted_tail_runs_on_to_its_reach():
    tail = {"amplitude": -0.01, "tau_s": 0.5e-6, "reach_s": 20e-6}
    params = settle_params(start={"t_s": [0, 1e-6, 2e-6], "error": [-1.0, -0.05, -0.012], "tail": tail})
    assert params.vco_start(2e-6 + 0.5e-6) == pytest.approx(-0.01 / math.e, rel=0.01)
    assert params.vco_start(2e-6 + 0.125e-6) == pytest.approx(-0.01 * math.exp(-0.25), rel=1e-9)
    assert abs(params.vco_start(19e-6)) < 1e-8
    assert params.vco_start.end == 20e-6
    with pytest.raises(ParamError, match="past its end"):
        params.vco_start(21e-6)


@pytest.mark.parametrize("section, raw", [
    ("start", {"t_s": [0, 1e-6], "error": [-1.0, 0.0], "tail": {"amplitude": 0.0, "tau_s": -1e-6, "reach_s": 9e-6}}),
    ("start", {"t_s": [0, 1e-6], "error": [-1.0, 0.0], "tail": {"amplitude": 0.0, "tau_s": 1e-6, "reach_s": 0.5e-6}}),
    ("start", {"t_s": [0, 1e-6], "error": [-1.0, 0.0], "tail": {"amplitude": 0.0, "tau_s": 1e-6}}),
    ("settle", {"t_s": [0, 2e-9, 1e-9], "residual": [1.0, 0.5, 0.0]}),
    ("settle", {"t_s": [0, 1e-9, 1e-9], "residual": [1.0, 0.5, 0.0]}),
    ("settle", {"t_s": [1e-9, 2e-9], "residual": [1.0, 0.0]}),
    ("settle", {"t_s": [0, 1e-9], "residual": [1.0]}),
    ("settle", {"t_s": [0, 1e-9]}),
    ("settle", {"residual": [1.0, 0.0]}),
    ("settle", {"t_s": [0, "1e-9"], "residual": [1.0, 0.0]}),
    ("settle", {"t_s": [0, 1e-9], "residual": [1.0, float("nan")]}),
    ("settle", [0, 1e-9]),
    ("start", {"t_s": [0, 1e-6], "error": [-1.5, 0.0]}),
    ("start", {"t_s": [0, 1e-6], "residual": [-0.5, 0.0]}),
    ("start", {"t_s": [0, 1e-6, 0.5e-6], "error": [-0.5, -0.2, 0.0]}),
])
def test_garbled_settling_fails(section, raw):
    with pytest.raises(ParamError):
        settle_params(**{section: raw})


def test_loop_settles_after_a_band_switch_as_the_search_does():
    # The time-domain loop, held at VMID, switched from band 8 to band 4: its phase over the
    # next 80 periods is the search model's count of the same switch
    from model.loop import Loop
    period, tau = 16e-9, 128e-9
    params = settle_params(settle=decay(tau, points=400))
    loop = Loop(params, band=8, pump=0, vctrl=0.7, f_ref=1 / period, substeps=16)
    loop.set(hold=True)
    loop.run_until(10 * period)
    start = loop.phase
    loop.set(band=4)
    loop.run_until(90 * period)
    f4, f8 = (float(params.f_vco(b, 0.7)) for b in (4, 8))
    expect = f4 * 80 * period + (f8 - f4) * tau * (1 - math.exp(-80 * period / tau))
    assert loop.phase - start == pytest.approx(expect, abs=0.02)
    assert expect - f4 * 80 * period > 10


def test_lock_detector_waits_256_cycles_within_one():
    assert search.locked_at([0] * 300) == 255
    slipped = [0] * 100 + [2] + [1] * 300
    assert search.locked_at(slipped) == 100 + 256
    assert search.locked_at([0, 2] * 300) is None


def test_settling_against_the_final_value():
    period = 16e-9
    errors = 2e-9 * np.exp(-np.arange(300) / 20.0)
    k = search.settled_at(errors, period)
    assert errors[k] <= 0.01 * period + errors[-32:].mean()
    assert errors[k - 1] > 0.01 * period
    assert search.settled_at(np.r_[np.zeros(280), 1e-9 * np.ones(20)], period) is None


def test_worst_lock_picks_the_slowest_in_both_orders(monkeypatch):
    params = corner_params()
    for order in ([1e-6, 5e-6, 3e-6], [5e-6, 3e-6, 1e-6]):
        it = iter(order)
        monkeypatch.setattr(search, "lock_time", lambda *a, **k: {"lock_s": next(it), "target": 1})
        worst, runs = search.worst_lock(params, {}, targets=[1, 2, 3], phases=(0.0,))
        assert worst["lock_s"] == 5e-6
    it = iter([1e-6, None])
    monkeypatch.setattr(search, "lock_time", lambda *a, **k: {"lock_s": next(it), "target": 1})
    assert search.worst_lock(params, {}, targets=[1, 2], phases=(0.0,))[0] is None


def test_the_model_locks_from_reset_within_the_budget():
    params = corner_params()
    table = {b: 1 for b in range(16)}
    result = search.lock_time(params, 900e6, table, settle_s=0.5e-6)
    assert result["locked"] and result["settled"]
    period = 16 / 900e6
    # reset synchroniser and start-up; the search's windows and the divider's alignment
    assert result["start_s"] == pytest.approx((2 + 64) * period)
    # each trial: 8.5 cycles to the window's first sample, 64 counted, 2.5 to the reading
    assert result["search_s"] == pytest.approx((len(result["trials"]) * 75 + 5) * period)
    assert len(result["trials"]) in (4, 5)
    assert result["lock_s"] >= result["start_s"] + result["search_s"] + (2 + 256) * period
    assert result["lock_s"] < 20e-6


def test_bands_in_use_cover_the_range():
    used = usage.bands_in_use(corner_params())
    assert sorted(used) == list(range(min(used), max(used) + 1))
    assert min(t for ts in used.values() for t in ts) == 800e6
    assert max(t for ts in used.values() for t in ts) == 1000e6


# --------------------------------------------------------------------------- step comparison

def test_step_error_known_answer_and_both_orders():
    transistor = np.array([2.0, 1.0, 0.5, 0.0]) * 1e-9
    model = np.array([2.0, 1.2, 0.5, 0.1]) * 1e-9
    assert step.step_err_pct(model, transistor) == pytest.approx(10.0)
    assert step.step_err_pct(transistor, model) == pytest.approx(10.0)
    bigger = np.array([4.0, 1.0, 0.5, 0.0]) * 1e-9
    assert step.step_err_pct(bigger, transistor) == pytest.approx(100.0)
    assert step.step_err_pct(transistor, bigger) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    (None, [1.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_step_error_garbled_input_fails(model, transistor):
    with pytest.raises(ValueError):
        step.step_err_pct(model, transistor)


def test_model_trajectory_starts_an_eighth_late_and_settles():
    params = corner_params()
    band, f_ref = 5, 60e6
    period = 1 / f_ref
    edges = 1e-6 + period * np.arange(200)
    f_div = params.f_vco(band, 0.7) / 16
    traj = step.model_trajectory(params, band, 1, f_ref, f_div, edges)
    assert len(traj) == len(edges)
    assert traj[0] == pytest.approx(period / 8, rel=0.01)
    assert abs(traj[-1]) < 0.01 * period
    # a faster start brings DIV in earlier
    faster = step.model_trajectory(params, band, 1, f_ref, 1.01 * f_div, edges)
    assert faster[3] < traj[3]


def test_model_trajectory_garbled_input_fails():
    params = corner_params()
    with pytest.raises(ValueError):
        step.model_trajectory(params, 5, 1, 60e6, 60e6, [1e-6])
    with pytest.raises(ValueError):
        step.model_trajectory(params, 5, 1, 60e6, -1.0, [1e-6, 2e-6])
    with pytest.raises(ValueError):
        step.model_trajectory(params, 5, 1, 60e6, 60e6, [2e-6, 1e-6])


# --------------------------------------------------------------------------- pump table

def test_pump_table_centres_each_band_in_both_orders():
    # gain 300 MHz/V on every band: 25 uA gives 7,500 uA MHz/V (under the window), 50 uA
    # 15,000 (near its centre), 100 and 200 uA over it
    slow, fast = corner_params(name="ss", temp=125.0, kvco=280e6), corner_params(name="ff", temp=-40.0, kvco=320e6)
    for corners in ([slow, fast], [fast, slow]):
        table, figures = pumptable.choose(corners, log=lambda *a: None)
        assert set(table.values()) == {1}
        assert all(1.5 <= f["bw_min_mhz"] and f["bw_max_mhz"] <= 4.5 for f in figures.values())


def test_pump_table_follows_the_gain():
    # a gain that halves gives a code that doubles the current
    low = corner_params(kvco=150e6)
    table, _ = pumptable.choose([low], log=lambda *a: None)
    assert set(table.values()) == {2}


def test_pump_table_include_text():
    text = pumptable.svh_text({b: (3 if b < 8 else 5) for b in range(16)}, "tt 27 C (commit abc1234)")
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by model/pumptable.py")
    assert lines[1] == "function automatic logic [3:0] pump_for_band(input logic [3:0] band);"
    assert lines[3] == "    4'd0: pump_for_band = 4'd3;"
    assert lines[18] == "    4'd15: pump_for_band = 4'd5;"
    assert lines[19].startswith("    default: pump_for_band = 4'd")
    assert lines[-1] == "endfunction"


def test_pump_table_reader_rejects_a_short_table(tmp_path):
    path = tmp_path / "t.json"
    path.write_text('{"codes": {"0": 1}}')
    with pytest.raises(ValueError):
        pumptable.read_table(path)
    path.write_text('{"codes": {' + ", ".join(f'"{b}": 16' for b in range(16)) + "}}")
    with pytest.raises(ValueError):
        pumptable.read_table(path)


# --------------------------------------------------------------------------- sizing

def test_tuning_range_of_the_papers_example():
    # The paper's own numbers: Iss = 3 mA, N = 3, C_L = 70 fF, |Vth| = 0.3 V, Vdd = 1.7 V,
    # V_CM = 2/3 Vdd, so R_L,min = 0.3 V / 1.5 mA and R_L,max = 0.5667 V / 1.5 mA (its equations
    # 6 and 7). Equation (3): 1 / (6 x 70 fF) x (1/200 - 1/377.8) = 5.60 GHz; the paper prints
    # 5.8 GHz from the same numbers.
    print("sizing: equation 3 on the paper's example")
    got = sizing.tuning_range(0.3 / 1.5e-3, 1.7 / 3 / 1.5e-3, 70e-15, 3)
    assert got == pytest.approx(1.5e-3 / (6 * 70e-15) * (1 / 0.3 - 1 / (1.7 / 3)), rel=1e-12)
    assert got == pytest.approx(5.60e9, rel=0.002)
    assert got == pytest.approx(5.8e9, rel=0.04)


def test_oscillation_frequency():
    print("sizing: equation 1")
    assert sizing.oscillation_frequency(2000.0, 100e-15, 3) == pytest.approx(833.333e6, rel=1e-6)
    assert sizing.oscillation_frequency(1000.0, 50e-15, 5) == pytest.approx(2e9, rel=1e-12)


def test_tuning_range_runs_backwards_when_the_top_load_is_larger():
    print("sizing: equation 3 with the loads swapped")
    assert sizing.tuning_range(2000.0, 1000.0, 100e-15, 3) == pytest.approx(-833.333e6, rel=1e-6)


def test_clamp_conducts_only_past_its_threshold():
    print("sizing: the clamp's on and off cases")
    assert sizing.clamp_conducts(1.8, 1.2, 0.5)
    assert not sizing.clamp_conducts(1.8, 1.524, 0.881)     # the second cut at tt
    assert not sizing.clamp_conducts(1.8, 1.3, 0.5)          # exactly at the threshold


def test_load_resistance_adds_the_clamp_only_where_it_conducts():
    print("sizing: the load with the clamp on and off")
    assert sizing.load_resistance(0.5e-3, 1e-3, 0.5e-3, True) == pytest.approx(500.0)
    assert sizing.load_resistance(0.5e-3, 1e-3, 0.5e-3, False) == pytest.approx(1000.0)
    assert sizing.load_resistance(0.0, 0.0, 0.25e-3, True) == pytest.approx(4000.0)


def test_window_gain():
    print("sizing: the gain over the window")
    assert sizing.window_gain(300e6, 0.4, 1.0) == pytest.approx(500e6)
    assert sizing.window_gain(-60e6, 0.4, 1.0) == pytest.approx(-100e6)


def test_estimate_at_the_typical_operating_points():
    # The ring's operating points at band 0 at tt, 27 C, 1.8 V (second cut, schematic VCO):
    # triode gds 0.1014 mS at 0 V and 0.4768 mS at 1.8 V, bank and pair 0.3388 and 0.4016 mS,
    # clamp off at both, next pair's Cgg 79.35 fF at VMID. R_L is 2271.7 and 1138.4 ohm, so
    # the range is (0.8784 - 0.4402) mS / (6 x 79.35 fF) = 920.4 MHz, 140.1 % over the 383.4 MHz
    # that the bench measured there.
    print("sizing: the estimate at tt's operating points")
    r_max = sizing.load_resistance(0.1014e-3, 1.19e-11, 0.3388e-3, sizing.clamp_conducts(1.8, 1.524, 0.8814))
    r_min = sizing.load_resistance(0.4768e-3, 4.58e-12, 0.4016e-3, sizing.clamp_conducts(1.8, 1.557, 0.8814))
    assert r_max == pytest.approx(2271.7, rel=1e-4)
    assert r_min == pytest.approx(1138.4, rel=1e-4)
    estimate = sizing.tuning_range(r_min, r_max, 79.35e-15, 3)
    assert estimate == pytest.approx(920.4e6, rel=1e-3)
    assert sizing.error_pct(estimate, 383.4e6) == pytest.approx(140.1, abs=0.1)


def test_error_pct():
    print("sizing: the error against the bench")
    assert sizing.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert sizing.error_pct(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)
    assert sizing.error_pct(-50.0, 100.0) == pytest.approx(-150.0)


@pytest.mark.parametrize("call", [
    lambda: sizing.tuning_range(0.0, 1000.0, 70e-15, 3),
    lambda: sizing.tuning_range(500.0, math.inf, 70e-15, 3),
    lambda: sizing.tuning_range(500.0, 1000.0, -70e-15, 3),
    lambda: sizing.oscillation_frequency(float("nan"), 70e-15, 3),
    lambda: sizing.clamp_conducts(1.7, 1.8, 0.3),                  # V_CM above VDD
    lambda: sizing.clamp_conducts(1.8, 1.2, -0.3),
    lambda: sizing.load_resistance(-1e-3, 0.0, 1e-3, False),
    lambda: sizing.load_resistance(1e-3, float("nan"), 1e-3, False),
    lambda: sizing.load_resistance(0.0, 1e-3, 0.0, False),          # nothing to the supply
    lambda: sizing.window_gain(300e6, 1.0, 0.4),
    lambda: sizing.window_gain(float("inf"), 0.4, 1.0),
    lambda: sizing.error_pct(1.0, 0.0),
    lambda: sizing.error_pct(float("nan"), 1.0),
])
def test_sizing_garbled_input_fails(call):
    print("sizing: garbled input")
    with pytest.raises(ValueError):
        call()


# --------------------------------------------------------------------------- the bench's report

def test_report_without_noise_prints_the_loop_and_says_why_not_the_jitter(tmp_path):
    from model import report
    f = [[760e6 * 1.05 ** k + 300e6 * (v - 0.7) for v in (0.4, 0.7, 1.0)] for k in range(16)]
    data = dict(corner="tt", temp_c=27.0, vdd_v=1.8, n_div=16, vmid_v=0.7, window_v=[0.4, 1.0],
                vco={"vctrl_v": [0.4, 0.7, 1.0], "f_hz": f}, tuning={"direct": 0.1, "branches": [{"share": 0.9, "tau_s": [10e-9, 5e-9, 2e-9]}]},
                pump={str(c): {"up_a": 20e-6 + 5e-6 * c, "dn_a": 20e-6 + 5e-6 * c} for c in range(16)},
                filter=FILTER, pfd={"reset_s": 300e-12}, bias={"settle_s": 0.5e-6},
                noise_failed="sensitivity run noise3_sens: edge fit residual 1846 fs", source={"commit": "abc1234"})
    lines = []
    got = report.run(data, tmp_path, lines.append)
    figures = {line.split(" = ")[0] for line in lines if " = " in line and not line.startswith("*")}
    assert {"bw_min_mhz", "bw_max_mhz", "peaking_db", "lock_us"} <= figures
    assert not figures & {"jitter_ps", "pn_1mhz_dbc"}
    assert any("jitter_ps and pn_1mhz_dbc not printed" in line and "1846 fs" in line for line in lines)
    assert got["jitter"] is None and got["pn"] is None
    assert not (tmp_path / "phase_noise.png").exists()
    # left out on purpose, the jitter is not printed and the reason is
    del data["noise_failed"]
    lines = []
    report.run(dict(data, noise_left_out="no row reads jitter or lock at 27 C"), tmp_path, lines.append)
    assert any("left out (no row reads jitter or lock at 27 C)" in line for line in lines)
    # without either mark the same file lacks its noise section, which is an error
    from model.params import ParamError
    with pytest.raises(ParamError):
        report.run(data, tmp_path, lines.append)
