"""Model bench measures on signals with known answers"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import filter as loop_filter  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import run  # noqa: E402
from model import report  # noqa: E402


def edges_with(kicks=(), windows=(), period=1e-9, count=120, drift=2e-16, transient=0.0):
    """Rising edges of a clock that drifts slowly, shifted by each kick from its edge on (with
    a transient that halves every cycle), and running `change` slower inside each window."""
    n = np.arange(count, dtype=float)
    t = n * period + drift * n ** 2
    for k, shift in kicks:
        t += np.where(n >= k, shift + transient * 0.5 ** np.clip(n - k, 0, None), 0.0)
    for (a, b), change in windows:
        t += change * np.clip(n - a, 0, b - a)
    return t


def test_edge_fit_reads_kick_offsets_in_both_signs():
    kicks = [(20, 3e-12), (40, -1.5e-12), (60, 0.2e-12), (80, -2.5e-12)]
    offsets, _, period, rms = noise.edge_fit(edges_with(kicks), [k for k, _ in kicks])
    assert np.allclose(offsets, [s for _, s in kicks], atol=1e-17)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert rms < 1e-17


def test_edge_fit_takes_out_a_transient_after_each_kick():
    kicks = [(20, 3e-12), (40, -1.5e-12), (60, 2e-12)]
    t = edges_with(kicks, transient=1e-12)
    offsets, *_ = noise.edge_fit(t, [k for k, _ in kicks], skip=1, decay=True)
    assert np.allclose(offsets, [s for _, s in kicks], atol=2e-14)
    plain, *_ = noise.edge_fit(t, [k for k, _ in kicks], skip=1)
    assert np.max(np.abs(plain - [s for _, s in kicks])) > 1e-13


def test_edge_fit_reads_period_changes_inside_windows():
    windows = [((20, 40), 5e-15), ((60, 80), -12e-15)]
    _, changes, _, rms = noise.edge_fit(edges_with(windows=windows), windows=[w for w, _ in windows], skip=2)
    assert np.allclose(changes, [5e-15, -12e-15], atol=1e-19)
    assert rms < 1e-17


@pytest.mark.parametrize("times, kicks", [
    ([], [5]),
    (np.r_[np.arange(50.0), 10.0] * 1e-9, [5]),
    (np.arange(50.0) * 1e-9, [60]),
    (np.arange(50.0) * 1e-9, [20, 10]),
    (np.r_[np.arange(49.0), np.nan] * 1e-9, [5]),
])
def test_edge_fit_garbled_input_fails(times, kicks):
    with pytest.raises(run.BenchError):
        noise.edge_fit(times, kicks)


def test_phase_of_an_instant():
    edges = np.arange(10) * 1e-9
    phase, k = noise.phase_of(3.25e-9, edges)
    assert (phase, k) == (pytest.approx(0.25), 3)
    with pytest.raises(run.BenchError):
        noise.phase_of(20e-9, edges)


def test_fourier_fit_of_two_harmonics():
    p = np.linspace(0, 1, 9, endpoint=False)
    g = 0.3 + np.cos(2 * np.pi * p) - 0.5 * np.sin(4 * np.pi * p)
    curve = noise.fourier_fit(p, g, 2)
    x = np.array([0.1, 0.37, 0.92])
    assert np.allclose(curve(x), 0.3 + np.cos(2 * np.pi * x) - 0.5 * np.sin(4 * np.pi * x))
    with pytest.raises(run.BenchError):
        noise.fourier_fit(p[:4], g[:4], 2)


def test_isf_sum_of_a_constant_isf_and_white_noise():
    # every node: ISF g (rad/C) at every phase, white density S; six nodes
    f = np.geomspace(1e3, 1e9, 25)
    g, s = 2e13, 1e-23
    phases = np.arange(noise.PHASES) / noise.PHASES
    gamma = {n: (np.linspace(0, 1, 7, endpoint=False), np.full(7, g)) for n in noise.KICK_NODES}
    spectra = {n: np.full((noise.PHASES, len(f)), s) for n in noise.RING_NODES}
    got = noise.isf_phase_noise(gamma, spectra, f)
    assert np.allclose(got, 6 * g ** 2 * s / (2 * np.pi * f) ** 2, rtol=1e-9)
    # flicker with an ISF whose mean is zero does not turn into phase noise
    gamma = {n: (np.linspace(0, 1, 7, endpoint=False), g * np.cos(2 * np.pi * np.linspace(0, 1, 7, endpoint=False)))
             for n in noise.KICK_NODES}
    flicker = {n: np.tile(s + 1e-17 / f, (noise.PHASES, 1)) for n in noise.RING_NODES}
    got = noise.isf_phase_noise(gamma, flicker, f)
    white = 6 * np.mean((g * np.cos(2 * np.pi * phases)) ** 2) * s / (2 * np.pi * f) ** 2
    assert np.allclose(got, white, rtol=1e-2)
    with pytest.raises(run.BenchError):
        noise.isf_phase_noise({}, spectra, f)


def test_white_and_flicker_split():
    f = np.geomspace(1e3, 1e9, 25)
    spectra = np.array([2e-24 + 1e-18 / f, 5e-24 + 3e-18 / f])
    white, flicker = noise.white_and_flicker(spectra, f)
    assert np.allclose(white, spectra[:, -1])
    assert np.all(flicker >= 0) and flicker[0, 0] == pytest.approx(1e-18 / 1e3 - 1e-18 / 1e9, rel=1e-6)


def test_edge_jitter_adds_in_power():
    got = noise.edge_jitter({"a": 3e-3, "b": 4e-3}, {"a": 1e9, "b": 1e9}, ["a", "b"])
    assert got == pytest.approx(5e-12)
    with pytest.raises(run.BenchError):
        noise.edge_jitter({"a": 3e-3}, {"a": 1e9}, ["a", "b"])
    with pytest.raises(run.BenchError):
        noise.total_noise({"onoise_spectrum": np.ones(3)}, "a run")


def test_filter_fit_recovers_known_values():
    values = dict(r1_ohm=12.5e3, c1_f=50.9e-12, c2_f=0.95e-12, r3_ohm=10e3, c3_f=0.30e-12)
    f = np.geomspace(1e4, 1e9, 51)
    s = 2j * np.pi * f
    y = loop_filter.admittance(s, *values.values())
    h = 1 / (1 + s * values["r3_ohm"] * values["c3_f"])
    got, worst, _ = loop_filter.fit(f, y, h)
    for k, v in values.items():
        assert got[k] == pytest.approx(v, rel=1e-4)
    assert worst < 1e-4
    # an extra 10 % on C2 is seen as such
    y2 = loop_filter.admittance(s, *{**values, "c2_f": 1.1 * values["c2_f"]}.values())
    got2, _, _ = loop_filter.fit(f, y2, h)
    assert got2["c2_f"] == pytest.approx(1.1 * values["c2_f"], rel=1e-3)
    with pytest.raises(run.BenchError):
        loop_filter.fit(f[:5], y[:5], h[:5])
    with pytest.raises(run.BenchError):
        loop_filter.fit(f, y, h[:-1])


def test_pump_pulse_widths_and_charge():
    t = np.linspace(0, 10e-9, 10001)
    x = np.where((t > 2e-9) & (t < 2.4e-9), 1.8, 0.0)
    rise, fall = pump.pulse_widths(t, x, 0.9, 0, 5e-9)
    assert fall - rise == pytest.approx(0.4e-9, abs=2e-12)
    assert pump.charge(t, np.where((t > 2e-9) & (t < 2.4e-9), 50e-6, 0.0), 0, 5e-9) == pytest.approx(20e-15, rel=0.01)
    with pytest.raises(run.BenchError):
        pump.pulse_widths(t, x, 0.9, 5e-9, 10e-9)
    with pytest.raises(run.BenchError):
        pump.pulse_widths(t, np.where((t > 2e-9) & (t < 2.4e-9) | (t > 3e-9) & (t < 3.2e-9), 1.8, 0.0), 0.9, 0, 5e-9)


def test_pump_code_bits_from_the_netlist(tmp_path):
    class Corner:
        pass
    corner = Corner()
    corner.netlist = tmp_path / "cells.spice"
    corner.netlist.write_text(".subckt cp VDD VSS UP UPB DN DNB P0 P1 HOLD IREF VMID VCP\n.ends\n")
    assert pump.pump_codes(corner)[1] == 2
    corner.netlist.write_text(".subckt cp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP\n.ends\n")
    assert pump.pump_codes(corner)[1] == 4
    corner.netlist.write_text(".subckt cp VDD VSS UP UPB DN DNB P1 P0 HOLD IREF VMID VCP\n.ends\n")
    with pytest.raises(run.BenchError):
        pump.pump_codes(corner)
    corner.netlist.write_text(".subckt lf VCP VCTRL VSS\n.ends\n")
    with pytest.raises(run.BenchError):
        pump.pump_codes(corner)


def test_pump_design_currents():
    assert pump.nominal_current(3, 2) == pytest.approx(200e-6)
    assert pump.nominal_current(0, 4) == pytest.approx(20e-6)
    assert pump.nominal_current(15, 4) == pytest.approx(95e-6)
    with pytest.raises(run.BenchError):
        pump.nominal_current(1, 3)


def test_power_law_density_between_and_beyond_its_points():
    f = np.array([1e3, 1e6, 1e9])
    at = report.power_law(f, 1e-2 / f ** 2)
    assert at(3e4) == pytest.approx(1e-2 / 9e8, rel=1e-9)
    assert at(4e9) == pytest.approx(1e-2 / 1.6e19, rel=1e-9)
    with pytest.raises(report.ModelError):
        report.power_law([1e3, 1e3], [1, 1])


def test_a_corner_at_another_temperature(tmp_path):
    import model_bench

    class Corner:
        pass
    corner = Corner()
    corner.header = tmp_path / "header.spice"
    corner.header.write_text("* tt\n.include models.spice\n.temp 27.0\n.param vdd=1.8\n")
    corner.work, corner.temp = tmp_path, 27.0
    assert model_bench.at_temperature(corner, 27.0) is corner
    cold = model_bench.at_temperature(corner, -40.0)
    assert cold.temp == -40.0 and cold.header != corner.header
    assert ".temp -40\n" in cold.header.read_text() and ".temp 27" not in cold.header.read_text()
    assert ".temp 27.0" in corner.header.read_text()


def test_device_totals_take_each_device_once():
    f = np.array([1e3, 1e6])
    raw = {"frequency": f,
           "onoise.m.xvco.xlp1.msky130_fd_pr__pfet_01v8_lvt": np.array([3.0, 1.0]),
           "onoise.m.xvco.xlp1.msky130_fd_pr__pfet_01v8_lvt.id": np.array([2.0, 1.0]),
           "onoise.m.xvco.xlp1.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([math.sqrt(5), 0.0]),
           "onoise_r.xvco.xrdeg.x0.rbody": np.array([4.0, 2.0]),
           "onoise_r.xvco.xrdeg.x0.rbody_thermal": np.array([4.0, 2.0]),
           "onoise.m.xbias.xa1.msky130_fd_pr__nfet_01v8": np.array([12.0, 2.0])}
    raw["onoise_spectrum"] = np.sqrt(3.0 ** 2 + 4.0 ** 2 + 12.0 ** 2) * np.array([1.0, 0.0]) + np.array([0.0, 3.0])
    totals = noise.device_totals(raw, "known")
    assert sorted(totals) == ["m.xbias.xa1.msky130_fd_pr__nfet_01v8", "m.xvco.xlp1.msky130_fd_pr__pfet_01v8_lvt",
                              "r.xvco.xrdeg.x0.rbody"]
    assert [noise.is_level(n) for n in sorted(totals)] == [False, True, True]
    assert not noise.is_level("m.xvco.x1.xltp.msky130_fd_pr__pfet_01v8_lvt")
    assert noise.is_level("m.xvco.xsvt.xn1.msky130_fd_pr__nfet_01v8")
    assert noise.is_level("r.xvco.xrdeg10.x0.rbody")
    # a device left out of the run's vectors no longer adds up to the output's noise
    del raw["onoise.m.xbias.xa1.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(run.BenchError):
        noise.device_totals(raw, "short")
    with pytest.raises(run.BenchError):
        noise.device_totals({"frequency": f, "onoise_spectrum": f}, "empty")


def edge_pair(f0, change, t_step, tuning_truth, stop=460e-9, beat=0.0):
    """Edge times of a ring at f0 and of its twin stepped by `change` Hz through the control
    path `tuning_truth` at t_step; `beat` adds an odd-even wobble of that many seconds to both."""
    import tuning
    grid = np.linspace(0, stop, 200001)
    _, area = tuning.path_response(np.clip(grid - t_step, 0, None), tuning_truth)
    still_phase = f0 * grid
    stepped_phase = still_phase + change * area
    wobble = beat * (-1) ** np.arange(int(f0 * stop) - 1)
    still = np.interp(np.arange(1, int(f0 * stop)), still_phase, grid) + wobble
    stepped = np.interp(np.arange(1, int(stepped_phase[-1])), stepped_phase, grid)
    return stepped + beat * (-1) ** np.arange(len(stepped)), still


def test_control_step_fit_finds_its_branches():
    import tuning
    t_step = 60e-9
    truth = {"direct": 0.05, "branches": [{"share": 0.7, "tau_s": [12e-9, 5e-9, 2e-9]}, {"share": 0.25, "tau_s": [100e-9]}]}
    stepped, still = edge_pair(800e6, 3e6, t_step, truth, beat=2e-13)
    got = tuning.fit_step(stepped, still, t_step)
    assert got["direct"] == pytest.approx(0.05, abs=0.02)
    fast, slow = got["branches"]
    assert fast["share"] == pytest.approx(0.7, abs=0.03) and slow["share"] == pytest.approx(0.25, abs=0.03)
    assert slow["tau_s"][0] == pytest.approx(100e-9, rel=0.1)
    assert got["change_hz"] == pytest.approx(3e6, rel=0.01) and got["fit_error"] < 0.01

    # one pole: 1 - e^-t/tau, its area t - tau (1 - e^-t/tau); two equal poles: 1 - (1 + t/tau) e^-t/tau
    tau = 10e-9
    one = {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [tau]}]}
    step, area = tuning.path_response(np.array([7e-9]), one)
    assert step[0] == pytest.approx(1 - math.exp(-0.7), rel=1e-6)
    assert area[0] == pytest.approx(7e-9 - tau * (1 - math.exp(-0.7)), rel=1e-6)
    two = {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [tau, tau]}]}
    assert tuning.path_step(7e-9, two)[0] == pytest.approx(1 - 1.7 * math.exp(-0.7), rel=1e-3)
    assert tuning.path_step(0.0, truth)[0] == pytest.approx(0.05, abs=1e-9)


def test_control_step_fit_follows_a_ringing_path():
    import tuning
    # a second-order section of damping 0.3 at 50 MHz overshoots by 37 %, as the cold ring does
    t_step, w0, zeta = 70e-9, 2 * math.pi * 50e6, 0.3
    truth = {"direct": 0.0, "branches": [{"share": 0.95, "tau_s": [1.5e-9], "resonance": [50e6, zeta]},
                                         {"share": 0.05, "tau_s": [80e-9]}]}
    t = np.array([5e-9, 1e-6])
    damped = w0 * math.sqrt(1 - zeta ** 2)
    section = 1 - np.exp(-zeta * w0 * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    alone = {"direct": 0.0, "branches": [{"share": 1.0, "tau_s": [1e-15], "resonance": [50e6, zeta]}]}
    assert tuning.path_step(t, alone) == pytest.approx(section, abs=1e-5)
    stepped, still = edge_pair(880e6, 7e6, t_step, truth, stop=470e-9, beat=2e-13)
    got = tuning.fit_step(stepped, still, t_step)
    fast = got["branches"][0]
    assert fast["resonance"][0] == pytest.approx(50e6, rel=0.05) and fast["resonance"][1] == pytest.approx(0.3, abs=0.05)
    assert got["change_hz"] == pytest.approx(7e6, rel=0.01) and got["fit_error"] < 0.01
    # the fitted path is one the model takes: its transfer is 1 at DC and its state form agrees
    from model.zdomain import tuning_transfer
    assert abs(tuning_transfer(np.array([0j]), got)[0] - 1) < 1e-9


def test_control_step_fit_fails_on_what_is_no_step():
    import tuning
    truth = {"direct": 1.0, "branches": []}
    stepped, still = edge_pair(800e6, 0.0, 60e-9, truth)
    with pytest.raises(run.BenchError):
        tuning.fit_step(stepped, still, 60e-9)                        # the ring did not move
    # an undamped swing about the new frequency, which no damped section makes
    f0, t_step = 800e6, 60e-9
    grid = np.linspace(0, 400e-9, 100001)
    lag = np.clip(grid - t_step, 0, None)
    phase = f0 * grid + 3e6 * (lag + (1 - np.cos(2 * np.pi * lag / 40e-9)) * 40e-9 / (2 * np.pi))
    ringing = np.interp(np.arange(1, int(phase[-1])), phase, grid)
    with pytest.raises(run.BenchError):
        tuning.fit_step(ringing, still, t_step)
    with pytest.raises(run.BenchError):
        tuning.fit_step(stepped[:5], still[:5], t_step)               # too few cycles
    with pytest.raises(run.BenchError):
        tuning.fit_step(stepped[::-1], still, t_step)                 # edges not rising
    shifted = still.copy()
    shifted[:40] += 5e-12
    with pytest.raises(run.BenchError):
        tuning.fit_step(stepped, shifted, t_step)                     # twins that part before the step


def test_model_sessions_follow_idle_cores(monkeypatch):
    import model_bench
    monkeypatch.setattr(model_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    for load, sessions in [(9.5, 1), (7.5, 1), (6.9, 2), (5.0, 4), (0.2, 4)]:
        monkeypatch.setattr(model_bench.os, "getloadavg", lambda: (load, 0.0, 0.0))
        assert model_bench.sessions_now() == sessions
