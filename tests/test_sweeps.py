"""Long sweeps: parameter files, model sweeps and the report"""
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import sweeps  # noqa: E402
from model import report, search  # noqa: E402
from model.params import parse  # noqa: E402
from model.zdomain import LoopModel  # noqa: E402

FILTER = dict(r1_ohm=12.5e3, c1_f=32e-12, c2_f=0.56e-12, r3_ohm=10e3, c3_f=0.30e-12)
F_NOISE = [1e4, 1e5, 1e6, 1e7, 1e8]
CODES = (0, 1, 2, 3)
TT_COLD = dict(process="tt", temp=-40.0, vdd=1.8, res="typical", cap="typical")


def noise_band(f0):
    """A measured band's densities: white FM at the ring (S_phi falling as 1/f^2)."""
    falling = [1e-8 * (1e6 / f) ** 2 for f in F_NOISE]
    return {"f_hz": F_NOISE, "f0_hz": f0, "ring_isf_s_phi": falling, "ring_tail_s_phi": falling,
            "bias_s_phi": falling, "level_s_phi": falling}


def point_data(temp=-40.0, codes=CODES, noise=True):
    """A parameter file as the model bench writes it, with straight tuning lines."""
    f = [[760e6 * 1.05 ** k + 300e6 * (v - 0.7) for v in (0.4, 0.7, 1.0)] for k in range(16)]
    data = dict(corner="tt", temp_c=temp, vdd_v=1.8, n_div=16, vmid_v=0.7, window_v=[0.4, 1.0],
                vco={"vctrl_v": [0.4, 0.7, 1.0], "f_hz": f}, tuning={"direct": 1.0, "branches": []},
                pump={str(c): {"up_a": 40e-6 + 20e-6 * c, "dn_a": 40e-6 + 20e-6 * c} for c in codes},
                filter=FILTER, pfd={"reset_s": 300e-12}, bias={"settle_s": 0.5e-6},
                source={"commit": "abc1234"})
    if noise:
        data["noise"] = {"f_hz": F_NOISE, "bands": {"0": noise_band(760e6), "15": noise_band(760e6 * 1.05 ** 15)},
                         "pump_s_i": {str(c): [1e-23 * (1 + c)] * len(F_NOISE) for c in codes},
                         "pfd_jitter_s": 0.2e-12, "div_jitter_s": 0.3e-12}
    return data


def pump_runs(codes=CODES, scale=1.0):
    """What measure_pump_codes gives: currents and noise at every code."""
    return {"codes": list(codes), "pfd_reset_s": 300e-12, "f_hz": list(F_NOISE),
            "pump": {str(c): {"up_a": scale * (40e-6 + 20e-6 * c), "dn_a": scale * (40e-6 + 20e-6 * c)} for c in codes},
            "pump_s_i": {str(c): [1e-23 * (1 + c)] * len(F_NOISE) for c in codes}}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# --------------------------------------------------------------------------- points

def test_model_points_are_the_sign_offs():
    points = sweeps.model_points()
    assert sorted(points) == sorted(["tt", "tt_temp_-40", "tt_temp_125", "ss_temp_-40", "ss_temp_125",
                                     "ff_temp_-40", "ff_temp_125"])
    assert points["ss_temp_-40"] == dict(process="ss", vdd=1.71, temp=-40.0, res="high", cap="high")
    assert points["ff_temp_125"]["res"] == "low" and points["ff_temp_125"]["vdd"] == 1.89
    assert points["tt"] == dict(process="tt", vdd=1.8, temp=27.0, res="typical", cap="typical")


def test_model_points_without_temperatures_fail(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(sweeps.SweepError):
        sweeps.model_points(limits)


def test_point_label():
    assert sweeps.point_label("ss_temp_-40") == "ss, -40 C"
    assert sweeps.point_label("tt_temp_125") == "tt, 125 C"
    assert sweeps.point_label("tt") == "tt"


# --------------------------------------------------------------------------- parameter files

def test_find_params_takes_the_named_bench_first(tmp_path):
    loop = write(tmp_path / "spec" / "loop" / "tt" / "model_params.json", "{}")
    write(tmp_path / "spec" / "ring" / "tt" / "model_params.json", "{}")
    model = write(tmp_path / "spec" / "model" / "tt_temp_-40" / "model_params.json", "{}")
    assert sweeps.find_params(tmp_path, "tt", ("loop", "model")) == loop
    assert sweeps.find_params(tmp_path, "tt_temp_-40", ("model",)) == model
    # two files and neither from a named bench: no guess
    with pytest.raises(sweeps.SweepError, match="none from"):
        sweeps.find_params(tmp_path, "tt", ("model",))


def test_find_params_takes_a_lone_file_and_fails_on_none(tmp_path):
    lone = write(tmp_path / "copy" / "ss_temp_125" / "model_params.json", "{}")
    assert sweeps.find_params(tmp_path, "ss_temp_125", ("model",)) == lone
    with pytest.raises(sweeps.SweepError, match="no ff_temp_-40/model_params.json"):
        sweeps.find_params(tmp_path, "ff_temp_-40", ("model",))


def test_read_params_of_the_right_point(tmp_path):
    path = write(tmp_path / "model_params.json", json.dumps(point_data()))
    data, params = sweeps.read_params(path, TT_COLD)
    assert params.temp_c == -40 and sweeps.commit_of(data) == "abc1234"


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ('{"corner": "tt", "temp_c": ', "not JSON"),
    (json.dumps(point_data(noise=False)), "sections missing"),
    (json.dumps(dict(point_data(noise=False), noise_failed="edge fit residual 1846 fs")), "1846 fs"),
    (json.dumps(point_data(temp=125.0)), "not tt, -40 C"),
    (json.dumps(dict(point_data(), pump={"5": {"up_a": "a lot", "dn_a": 1e-4}})), "not a number"),
])
def test_read_params_fails_on_a_missing_garbled_or_wrong_file(tmp_path, text, words):
    path = tmp_path / "model_params.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweeps.SweepError, match=words):
        sweeps.read_params(path, TT_COLD)


def test_pump_runs_replace_the_files_pump():
    merged = sweeps.with_pump_codes(point_data(codes=(1,)), pump_runs(scale=1.1))
    assert sorted(merged["pump"]) == ["0", "1", "2", "3"]
    assert merged["pump"]["1"]["up_a"] == pytest.approx(1.1 * 60e-6)
    assert sorted(merged["noise"]["pump_s_i"]) == ["0", "1", "2", "3"]
    assert merged["noise"]["bands"] == point_data()["noise"]["bands"]


@pytest.mark.parametrize("runs, data, words", [
    (dict(pump_runs(), f_hz=[2 * f for f in F_NOISE]), point_data(), "other frequencies"),
    (dict(pump_runs(), pump_s_i={"0": [1e-23] * 5}), point_data(), "every code"),
    (pump_runs(), point_data(noise=False), "no noise section"),
])
def test_pump_runs_that_do_not_fit_fail(runs, data, words):
    with pytest.raises(sweeps.SweepError, match=words):
        sweeps.with_pump_codes(data, runs)


# --------------------------------------------------------------------------- model sweeps

@pytest.mark.parametrize("order", [(3e-6, 5e-6, 1e-6, 9e-6), (9e-6, 5e-6, 3e-6, 1e-6)])
def test_lock_sweep_takes_the_slowest_phase_in_both_orders(monkeypatch, order):
    params = parse(point_data())
    times = iter(list(order) + [2e-6, 1e-6, 4e-6, 3e-6])

    def lock_time(p, target, table, settle_s, phase):
        return dict(target=target, band=7, lock_s=next(times), locked=True, settled=True)

    monkeypatch.setattr(search, "lock_time", lock_time)
    rows = sweeps.lock_sweep(params, {}, targets=[800e6, 1000e6])
    assert [r["lock_s"] for r in rows] == [9e-6, 4e-6]
    assert rows[0]["f_ref"] == pytest.approx(50e6) and rows[1]["f_ref"] == pytest.approx(62.5e6)


def test_lock_sweep_shows_a_target_that_never_locks(monkeypatch):
    params = parse(point_data())
    results = iter([1e-6, None, 2e-6, 3e-6])

    def lock_time(p, target, table, settle_s, phase):
        value = next(results)
        return dict(target=target, band=3, lock_s=value, locked=value is not None, settled=True)

    monkeypatch.setattr(search, "lock_time", lock_time)
    rows = sweeps.lock_sweep(params, {}, targets=[800e6])
    assert "lock_s" not in rows[0]
    assert rows[0]["error"] == "no lock at 1 of 4 phases (LOCKED never rose, phase settled)"


def test_lock_sweep_on_the_model_locks_within_the_row():
    params = parse(point_data())
    rows = sweeps.lock_sweep(params, {b: 2 for b in range(16)}, targets=[900e6])
    assert 66 * 16 / 900e6 < rows[0]["lock_s"] < 20e-6


def test_jitter_sweep_follows_the_pump_code():
    params = parse(point_data())
    rows = sweeps.jitter_sweep(params, {b: 2 for b in range(16)}, CODES)
    assert [r["code"] for r in rows] == list(CODES)
    assert [r["in_table"] for r in rows] == [False, False, True, False]
    # more pump current, a wider loop
    widths = [r["bw_min"] for r in rows]
    assert widths == sorted(widths) and widths[-1] > 1.5 * widths[0]
    assert rows[1]["icp"] == pytest.approx(60e-6)
    # each row is the model's own figure for a table of that one code
    used = sweeps.usage.bands_in_use(params)
    own = report.jitter_figures(params, {b: 3 for b in range(16)}, used, report.Noise(params))
    assert rows[3]["jitter"] == max(r["total"] for r in own)
    model = LoopModel(FILTER, 100e-6, params.kvco(0), 16, 50e6, params.tuning)
    assert rows[3]["bw_min"] <= model.bandwidth() * 1.0001


def test_jitter_sweep_fails_a_code_without_pump_figures():
    data = point_data()
    del data["noise"]["pump_s_i"]["2"]
    rows = sweeps.jitter_sweep(parse(data), {b: 1 for b in range(16)}, CODES)
    assert "error" in rows[2] and "code 2" in rows[2]["error"]
    assert all("error" not in rows[k] for k in (0, 1, 3))


def test_loop_rows_missed_in_words():
    rows = sweeps.limits()
    assert sweeps.loop_rows_missed(dict(bw_min=2e6, bw_max=4e6, peaking=2.0), rows) == []
    missed = sweeps.loop_rows_missed(dict(bw_min=1.2e6, bw_max=4e6, peaking=3.5), rows)
    assert missed == ["bandwidth_min 1.20 MHz, at least 1.5", "peaking 3.50 dB, at most 3"]


# --------------------------------------------------------------------------- power

def power_row(**changes):
    row = dict(target=900e6, f_ref=56.25e6, band=7, code=5, vctrl_v=0.71, at_edge=False, power_w=12.9e-3,
               count_errors=0, sign_errors=0)
    row.update(changes)
    return row


def test_power_runs_out_of_lock_are_failures():
    assert sweeps.power_failures(power_row()) is None
    assert "2 DIV edges off" in sweeps.power_failures(power_row(count_errors=2))
    assert "did not shrink" in sweeps.power_failures(power_row(sign_errors=1))
    assert "window's edge" in sweeps.power_failures(power_row(at_edge=True))


def test_lock_deck_takes_the_reference_period(monkeypatch):
    import loop

    class Corner:
        vdd, name = 1.8, "tt"

        def includes(self, parent=False):
            return ".include header.spice"

    monkeypatch.setattr(loop, "kit_cell", lambda name: f"* {name}\n")
    reference = {"xcp.a": 0.5, "vmid": 0.7}
    default = loop.lock_deck(Corner(), 7, 5, 4, 0.7, 20e-9, reference)
    slower = loop.lock_deck(Corner(), 7, 5, 4, 0.7, 20e-9, reference, period=20e-9)
    assert re.search(r"vrefsrc REFS 0 PULSE\(.* 1\.600000e-08\)", default)
    assert re.search(r"vrefsrc REFS 0 PULSE\(.* 9\.900000e-09 2\.000000e-08\)", slower)


# --------------------------------------------------------------------------- the report

def lock_rows(values):
    rows = []
    for target, value in zip(sweeps.LOCK_TARGETS, values):
        row = dict(target=float(target), f_ref=float(target) / 16, bands=[7], phases=4)
        row.update(lock_s=value) if value is not None else row.update(error="no lock at 4 of 4 phases")
        rows.append(row)
    return rows


def jitter_value(code_failed=None):
    rows = []
    for code in CODES:
        if code == code_failed:
            rows.append(dict(code=code, in_table=False, error="no pump noise for code 1"))
            continue
        rows.append(dict(code=code, in_table=code == 2, icp=(40 + 20 * code) * 1e-6, bw_min=(1.2 + 0.5 * code) * 1e6,
                         bw_max=(2.5 + code) * 1e6, peaking=2.0, pm=60.0, jitter=(50 - 5 * code) * 1e-12, band=15,
                         target=1e9, pump_share=1e-12))
    return dict(rows=rows, check=dict(run=40.1e-12, own=40.2e-12))


def whole_sweep():
    good = [12e-6 + 1e-8 * k for k in range(len(sweeps.LOCK_TARGETS))]
    return dict(
        crossings={("bias", "ss_cold"): ({"settle_us": 0.6, "vmid_v": 0.70, "vmid_start_mv": 2.0}, None)},
        drift=("start_drift_pct = 0.004\nstart drift within 0.4 %\n", None), drift_from=None, cores=5,
        lock={"tt_temp_-40": (lock_rows(good), None), "ss_temp_125": (lock_rows(good), None)},
        jitter={"tt_temp_-40": (jitter_value(), None), "ss_temp_125": (jitter_value(), None)},
        power={t: (power_row(target=t, f_ref=t / 16), None) for t in sweeps.POWER_TARGETS},
        sources={"tt_temp_-40": "the model bench of the sign-off run of abc1234",
                 "ss_temp_125": "the model bench of the sign-off run of abc1234"},
        power_source="the loop bench of the sign-off run of abc1234", spans={"lock": (0.0, 120.0)})


def test_a_whole_sweep_reports_no_failure(tmp_path):
    sweep = whole_sweep()
    out = tmp_path / "sweeps.md"
    sweeps.write_report(sweep, out)
    text = out.read_text()
    assert sweeps.failures(sweep) == []
    assert text.startswith("<!-- generated by benches/sweeps.py (make sweeps) from commit ")
    assert "failed:" not in text and "Failed" not in text
    assert "| 800 | 50 | 12.00 | 12.00 |" in text
    assert "| 1000 | 62.5 | 12.40 | 12.40 |" in text
    assert "| tt, -40 C | 12.40 | 1000 | 7 to 7 | met (at most 20 us) |" in text
    # least jitter at code 3, whose greatest bandwidth misses its row, so code 2 is the least within
    assert "| tt, -40 C | 35.00 | 3 | 40.00 | 2 | 40.10 | 40.20 |" in text
    assert "| 0 | 40.0 | 1.20 to 2.50 | 2.00 | 60.0 | missed: bandwidth_min 1.20 MHz, at least 1.5 |" in text
    assert "| 2 (table) |" in text
    assert "| 900 | 56.25 | 7 | 5 | 0.7100 | 12.900 | 0 | yes | met (at most 25 mW) |" in text
    assert "abc1234" in text and "2.0 min" in text


def test_every_failure_shows_in_the_report_and_the_list(tmp_path):
    sweep = whole_sweep()
    sweep["crossings"][("ring", "ff_hot_low")] = ({}, "exit 1: bench ring failed: no band")
    sweep["drift"] = ("* tt: band pass at VMID\n", "exit 1")
    sweep["lock"]["tt_temp_-40"] = (lock_rows([None] + [12e-6] * 40), None)
    sweep["lock"]["ss_temp_125"] = (None, "model_params.json: not JSON (Expecting value: line 1 column 1)")
    sweep["jitter"]["tt_temp_-40"] = (jitter_value(code_failed=1), None)
    sweep["jitter"]["ss_temp_125"] = (None, "crashed: KeyError('bands')")
    sweep["power"][850e6] = (power_row(count_errors=1), None)
    sweep["power"][950e6] = (None, "ngspice lock_lag failed (exit 1): /some/where/lock_lag.log")
    out = tmp_path / "sweeps.md"
    sweeps.write_report(sweep, out)
    text = out.read_text()
    assert sweeps.failures(sweep) == ["ring at ff_hot_low", "start drift", "lock at tt_temp_-40", "lock at ss_temp_125",
                                      "jitter at tt_temp_-40", "jitter at ss_temp_125", "power at 850 MHz",
                                      "power at 950 MHz"]
    assert "| 800 | 50 | failed: no lock at 4 of 4 phases | failed |" in text
    assert "failed: model_params.json: not JSON" in text
    assert "| 1 | | | | | | failed: no pump noise for code 1 | | |" in text
    assert "Failed: crashed: KeyError('bands')." in text
    assert "failed: 1 DIV edges off against REF" in text
    assert "failed: ngspice lock_lag failed (exit 1): lock_lag.log" in text
    assert "Failed: exit 1." in text
    assert "/some/where" not in text


def test_main_exits_non_zero_when_a_part_failed(monkeypatch, tmp_path):
    sweep = whole_sweep()
    sweep["power"][800e6] = (None, "crashed: ZeroDivisionError('float division by zero')")
    monkeypatch.setattr(sweeps, "run_sweep", lambda args, points: sweep)
    out = tmp_path / "sweeps.md"
    assert sweeps.main(["--out", str(out), "--work", str(tmp_path)]) == 1
    assert "crashed: ZeroDivisionError" in out.read_text()
    monkeypatch.setattr(sweeps, "run_sweep", lambda args, points: whole_sweep())
    assert sweeps.main(["--out", str(out), "--work", str(tmp_path)]) == 0


def test_main_refuses_a_missing_run_folder(tmp_path):
    assert sweeps.main(["--params-from", str(tmp_path / "nothing"), "--out", str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()


def test_budget_keeps_a_crash_as_its_error():
    budget = sweeps.Budget(2)
    assert budget.run("lock", 1, lambda: 3) == (3, None)
    value, error = budget.run("lock", 2, lambda: 1 / 0)
    assert value is None and error.startswith("crashed: ZeroDivisionError")
    value, error = budget.run("power", 1, lambda: (_ for _ in ()).throw(sweeps.SweepError("no /a/b/c.json")))
    assert error == "no c.json"
    assert set(budget.spans) == {"lock", "power"}


# --------------------------------------------------------------------------- netlists

def test_start_drift_netlist_holds_every_block_its_decks_place(monkeypatch, tmp_path):
    import blocks
    import corners
    import start_drift
    monkeypatch.setattr(corners, "kit_cell", lambda name: f".subckt {name} A\n.ends\n")
    lines = blocks.ring_blocks(start_drift.drift_netlist(tmp_path / "netlist.spice"))
    assert any(line.startswith("xvco ") for line in lines)


def test_netlist_takes_the_extracted_vco(monkeypatch, tmp_path):
    import corners
    monkeypatch.setattr(corners, "kit_cell", lambda name: f".subckt {name} A\n.ends\n")
    drawn = write(tmp_path / "vco_joined.spice", "* vco, extracted\n.subckt vco VDD VSS\n.ends vco\n")
    text = corners.netlist(tmp_path / "netlist.spice", vco=drawn).read_text()
    assert text.startswith("* vco, extracted\n") and text.count(".subckt vco ") == 1
    assert ".subckt vcobias " in text and ".subckt lf " in text
    with pytest.raises(corners.BenchError, match="make extract"):
        corners.netlist(tmp_path / "other.spice", vco=tmp_path / "missing.spice")
