"""Bench measures on waveforms with known answers"""
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


def test_frequency_of_a_sine_on_an_uneven_grid():
    t = np.sort(np.random.default_rng(1).uniform(0, 30e-9, 4000))
    x = np.sin(2 * np.pi * 1.234e9 * t)
    assert spice.frequency(t, x, 5e-9) == pytest.approx(1.234e9, rel=1e-3)


def test_a_ring_that_does_not_oscillate_fails():
    t = np.linspace(0, 30e-9, 1000)
    with pytest.raises(spice.BenchError):
        spice.frequency(t, np.full_like(t, 0.1), 5e-9)


def test_overlap_share_of_the_lower_span():
    f_lo, f_hi = [100, 190], [200, 300]
    assert ring.overlap_min_pct(f_lo, f_hi) == pytest.approx(10.0)


def bands(step=1.06, reach=0.05, count=16, f0=700.0):
    mid = [f0 * step ** k for k in range(count)]
    return [f * (1 - reach) for f in mid], mid, [f * (1 + reach) for f in mid]


def test_search_margin_is_reach_less_half_step_and_one_count():
    lo, mid, hi = bands(step=1.06, reach=0.05)
    margins = ring.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    # An inner band: half the step up is (1 + 1.06) / 2 - 1 = 3 %, one count 1.5625 %.
    inner = [k for k in margins if 800 < mid[k - 1] and mid[k + 1] < 1000]
    assert inner
    for k in inner:
        assert margins[k] == pytest.approx(100 * (0.05 - max(0.03, 1 - (1 + 1 / 1.06) / 2) - 1 / 64), abs=1e-6)


def test_drift_takes_margin_in_its_own_direction():
    lo, mid, hi = bands()
    base = ring.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    slower = ring.search_margins(lo, mid, hi, [0.02] * 16, [0.0] * 16)
    assert min(slower.values()) <= min(base.values()) - 2 + 1e-9


def test_bands_outside_the_range_are_not_judged():
    lo, mid, hi = bands(step=1.06, reach=0.05, f0=300.0)
    margins = ring.search_margins(lo, mid, hi, [0.0] * 16, [0.0] * 16)
    assert all(mid[k] > 700 for k in margins)


def test_lock_time_is_the_last_departure_from_the_settled_phase():
    period = 16e-9
    n = 200
    t_ref = np.arange(n) * period
    err = 50e-12 + 2e-9 * np.exp(-np.arange(n) / 20.0)
    locked, settled = loop.lock_time(t_ref, err, period)
    k = int(round(locked / period))
    assert settled == pytest.approx(50e-12, abs=1e-12)
    assert abs(err[k] - settled) <= loop.LOCK_TOL * period
    assert abs(err[k - 1] - settled) > loop.LOCK_TOL * period


def test_a_late_excursion_moves_the_lock_time():
    period = 16e-9
    err = np.zeros(200)
    err[:10] = 1e-9
    err[120] = 1e-9
    locked, _ = loop.lock_time(np.arange(200) * period, err, period)
    assert locked == pytest.approx(121 * period)


def test_a_slipping_loop_never_locks():
    period = 16e-9
    n = 200
    err = ((np.arange(n) * 0.3e-9 + period / 2) % period) - period / 2
    locked, _ = loop.lock_time(np.arange(n) * period, err, period)
    assert locked is None


def test_edges_pair_with_the_nearest():
    ref = np.array([10.0, 20.0, 30.0])
    div = np.array([11.0, 19.5, 33.0, 41.0])
    assert loop.pair_edges(ref, div) == pytest.approx([1.0, -0.5, 3.0])
    with pytest.raises(spice.BenchError):
        loop.pair_edges(ref, np.array([]))


def test_slips_count_a_lost_cycle_either_way():
    ref = np.arange(100) * 16e-9 + 1e-9
    clean = ref + 2e-9
    assert loop.slips(ref, clean, 0.0) == 0
    fast = np.sort(np.concatenate([clean, [40.5 * 16e-9]]))     # one extra divided edge
    slow = np.delete(clean, 60)                                  # one divided edge missing
    assert loop.slips(ref, fast, 0.0) == 1
    assert loop.slips(ref, slow, 0.0) == 1
    swing = ref + 2e-9 * np.cos(np.arange(100) / 10)             # the error crosses zero and back
    assert loop.slips(ref, swing, 0.0, 16e-9) == 0
    late = ref + np.linspace(2e-9, 20e-9, 100)                   # drifts past a whole period
    assert loop.slips(ref, late, 0.0, 16e-9) == 1
    with pytest.raises(spice.BenchError):
        loop.slips(ref[:1], clean, 0.0)


def test_slope_of_a_ramp_under_ripple():
    t = np.linspace(0, 2e-6, 200001)
    x = 0.7 + 3e3 * t + 2e-3 * np.sin(2 * np.pi * 62.5e6 * t)
    assert loop.slope(t, x, 1e-6, 2e-6) == pytest.approx(3e3, rel=1e-2)
    assert loop.slope(t, 1.4 - 3e3 * t, 1e-6, 2e-6) == pytest.approx(-3e3, rel=1e-3)
    with pytest.raises(spice.BenchError):
        loop.slope(t, x, 1.5e-6, 2.5e-6)


def test_settling_needs_both_the_slope_and_the_phase():
    period = 16e-9
    t = np.linspace(0, 3e-6, 300001)
    edges = np.arange(0, 3e-6, period)
    flat = np.full_like(edges, 20e-12)
    ramp = 20e-12 + 20e-12 / 1e-6 * edges                         # 20 ps/us
    still = np.full_like(t, 0.7)
    moving = 0.7 + 6e3 * t                                        # 6 mV/us
    assert loop.settled(t, still, edges, flat, 0.0, 3e-6)[0]
    assert not loop.settled(t, moving, edges, flat, 0.0, 3e-6)[0]
    assert not loop.settled(t, still, edges, ramp, 0.0, 3e-6)[0]
    assert not loop.settled(t, still, edges, flat, 2.5e-6, 3e-6)[0]   # under a microsecond of data


def test_uncovered_part_of_the_range():
    assert ring.uncovered_mhz([700, 850, 900], [840, 880, 1010]) == pytest.approx(30.0)
    assert ring.uncovered_mhz([900, 850, 700], [1010, 880, 840]) == pytest.approx(30.0)
    assert ring.uncovered_mhz([700], [1200]) == pytest.approx(0.0)
    assert ring.uncovered_mhz([810], [990]) == pytest.approx(20.0)


def test_spur_of_a_known_ripple():
    f_ref, kvco, amp = 62.5e6, 300e6, 1e-3
    t = np.linspace(0, 32 / f_ref, 20000)
    v = 0.7 + amp * np.sin(2 * np.pi * f_ref * t)
    spur, got = loop.spur_dbc(t, v, 0, 32 / f_ref, f_ref, kvco)
    assert got == pytest.approx(amp, rel=1e-2)
    assert spur == pytest.approx(20 * math.log10(kvco * amp / f_ref / 2), abs=0.1)


def test_divider_check_counts_ring_cycles():
    f = 1e9
    t = np.linspace(0, 60e-9, 60000)
    x = np.sin(2 * np.pi * f * t)
    good = (np.floor((t - 0.3e-9) * f / 8) % 2) * 1.8   # toggles every 8 ring cycles, 0.3 ns late: f/16
    bad = (np.floor((t - 0.3e-9) * f / 7) % 2) * 1.8    # f/14
    assert ring.divider_misses(dict(t=t, x=x, div=good), 1.8) == 0
    assert ring.divider_misses(dict(t=t, x=x, div=bad), 1.8) == 1


def test_raw_reader_against_ngspice(tmp_path):
    deck = "* raw\nv1 a 0 SIN(0 1 1e9)\nr1 a 0 1k\n.control\nset filetype=binary\ntran 10p 5n\nwrite t.raw v(a)\n.endc\n.end\n"
    (tmp_path / "t.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True)
    raw = spice.read_raw(tmp_path / "t.raw")
    assert set(raw) == {"time", "v(a)"}
    assert np.max(np.abs(raw["v(a)"] - np.sin(2 * np.pi * 1e9 * raw["time"]))) < 1e-6


def test_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "bad.raw").write_bytes(b"Title: nothing here\n")
    with pytest.raises(spice.BenchError):
        spice.read_raw(tmp_path / "bad.raw")


def test_a_kit_cell_is_read_whole():
    text = spice.kit_cell("sky130_fd_sc_hd__clkbuf_2")
    assert text.lower().startswith(".subckt sky130_fd_sc_hd__clkbuf_2 ")
    assert text.rstrip().lower().endswith(".ends")
    with pytest.raises(spice.BenchError):
        spice.kit_cell("sky130_fd_sc_hd__nothing_1")


# a ring session's log, as ngspice writes it with the deck's markers
POINT_OK = "@point {i}\nReset re-loads circuit\nNote: Starting source stepping\nNote: Source stepping completed\n"
POINT_FELL = ("@point {i}\nNote: Starting source stepping\nWarning: source stepping failed\n"
              "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_points_that_fell_back_are_found():
    log = POINT_OK.format(i=0) + POINT_FELL.format(i=1) + POINT_OK.format(i=2) + POINT_FELL.format(i=3)
    assert spice.fallen_back(log, 4) == [1, 3]
    assert spice.fallen_back(POINT_OK.format(i=0), 1) == []


def test_a_log_without_every_marker_fails():
    with pytest.raises(spice.BenchError):
        spice.fallen_back(POINT_OK.format(i=0) + POINT_FELL.format(i=2), 3)


def test_a_log_out_of_order_fails():
    # a note that ran ahead of its marker leaves one point with none and the next with two
    log = "@point 0\n@point 1\n" + 2 * "Note: Starting source stepping\nNote: Source stepping completed\n"
    with pytest.raises(spice.BenchError):
        spice.fallen_back(log, 2)


def test_a_patient_rerun_reads_its_own_marks():
    log = POINT_FELL.format(i=2) + POINT_OK.format(i=5)
    assert spice.fallen_back(log, 2, [5, 2]) == [2]
    with pytest.raises(spice.BenchError):
        spice.fallen_back(log, 2)


def test_gmin_stepping_is_turned_on():
    deck = ".options method=trap klu bypass=0 noopiter gminsteps=0 itl2=2000\n"
    assert "gminsteps" not in spice.gmin_first(deck)
    assert spice.optran(spice.gmin_first(deck)).split()[2] == "1"


def test_a_fallback_asks_for_more_iterations():
    deck = ".options method=trap klu itl2=200\n.control\nreset\n.endc\n"
    assert "itl2=2000" in spice.patient(deck)
    assert spice.patient(".options itl2=2000\n") == ".options itl2=2000\n"


# the op of a deck at tt, -40 C with 200 iterations a step: source stepping fails, and so
# does the pseudo-transient after it
OP_LOST = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
           "Error: Transient op failed, timestep too small\n"
           "Error: The operating point could not be simulated successfully.\nop simulation(s) aborted\n")
OP_SOLVED = "Note: Starting source stepping\nNote: Source stepping completed\n"


def batches(monkeypatch, logs):
    """spice._batch returning each log in turn; the decks it was given."""
    decks = []

    def batch(work, name, deck, minutes, stop=None):
        decks.append((name, deck))
        return 0, logs[len(decks) - 1]
    monkeypatch.setattr(spice, "_batch", batch)
    return decks


def test_a_lost_fallback_runs_again_with_more_iterations(tmp_path, monkeypatch):
    decks = batches(monkeypatch, [OP_LOST, OP_SOLVED])
    spice.ngspice(tmp_path, "switch", ".options itl2=200\n")
    assert [name for name, _ in decks] == ["switch", "switch_patient"]
    assert "itl2=2000" in decks[1][1]


def test_a_second_loss_fails(tmp_path, monkeypatch):
    batches(monkeypatch, [OP_LOST, OP_LOST])
    with pytest.raises(spice.BenchError):
        spice.ngspice(tmp_path, "switch", ".options itl2=200\n")


def test_an_error_before_any_fallback_is_not_run_again(tmp_path, monkeypatch):
    decks = batches(monkeypatch, ["Error: no such vector v(x)\n" + OP_LOST, OP_SOLVED])
    with pytest.raises(spice.BenchError):
        spice.ngspice(tmp_path, "switch", ".options itl2=200\n")
    assert len(decks) == 1


def test_lane_swing_is_the_lesser_side_peak_to_peak():
    t = np.linspace(0, 20e-9, 4001)
    clkp = 1.5 + 0.30 * np.sin(2 * np.pi * 1e9 * t)
    clkn = 1.5 - 0.25 * np.sin(2 * np.pi * 1e9 * t)
    assert ring.lane_swing(t, clkp, clkn, 20e-9) == pytest.approx(0.50, abs=1e-3)


def test_run_conditions_from_the_folder_name(tmp_path):
    class Corner:
        name = "ss"
    for folder, want in (("ss", set()), ("ss_temp_-40", {"temp"}), ("ss_temp_125_vdd_1.71", {"temp", "vdd"}),
                         ("hand", None), ("ssx_temp_125", None)):
        Corner.work = tmp_path / folder
        assert ring.run_conditions(Corner) == want


def test_optran_takes_newton_only_for_decks_with_nodesets():
    assert spice.optran(spice.OPTIONS) == "optran 0 0 1 1n 2n 0"
    assert spice.optran(spice.NODESET_OPTIONS + "\n.nodeset v(a)=1") == "optran 1 0 1 1n 2n 0"
    assert spice.optran(spice.NODESET_OPTIONS) == "optran 0 0 1 1n 2n 0"
    assert spice.optran(loop.LOOP_OPTIONS + "\n.nodeset v(a)=1") == "optran 1 1 1 1n 2n 0"
    assert spice.optran(spice.OPTIONS.replace(" noopiter gminsteps=0", "")) == "optran 0 1 1 1n 2n 0"


def test_sizing_probes_name_the_drawn_cell():
    # Every device the estimate reads is in the schematic cell with the model it names, and
    # the loads sit on the output that the next cell's probed input takes.
    print("ring: sizing probes against ip/vco.spice")
    from blocks import device_nets, subcircuit
    text = (ring.ROOT / "ip" / "vco.spice").read_text()
    ports, cards = subcircuit("vco_cell", [text])
    devices = {device_nets(card)[0].lower(): card.split() for card in cards}
    loads = (ring.SIZING_BANK, ring.SIZING_TRIODE, ring.SIZING_CLAMP, ring.SIZING_DRAIN)
    for probe in (*ring.SIZING_TAIL, ring.SIZING_PAIR, *loads):
        _, top, cell, instance, model = probe.split(".")
        assert top == "xvco" and cell in ("x1", "x2")
        words = devices[instance]
        assert words[5] == model[1:], probe
    for probe in loads:
        assert devices[probe.split(".")[3]][1] == "OUTP", probe
    ring_cards = subcircuit("vco", [text])[1]
    first = next(card.split() for card in ring_cards if card.split()[0] == "x1")
    second = next(card.split() for card in ring_cards if card.split()[0] == "x2")
    assert first[1 + ports.index("OUTP")] == ring.SIZING_NODE.split(".")[1] == second[1 + ports.index("INP")]


def test_sizing_deck_writes_one_operating_point_a_level(tmp_path):
    print("ring: the sizing deck's control levels")

    cells = ("vco", "vcobias", "div16", "pfd", "cp", "lf", "buf", "bias")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ring.ROOT / "ip" / f"{cell}.spice").read_text() + "\n" for cell in cells))

    class Corner:
        name, vdd, work = "tt", 1.8, tmp_path

        def includes(self):
            return "* models"
    corner = Corner()
    corner.netlist = netlist
    deck = ring.sizing_deck(corner)
    levels = [line.split("=")[1] for line in deck.splitlines() if line.startswith("alter vctrl")]
    assert [float(level) for level in levels] == [0.0, ring.V_LOW, ring.V_MID, ring.V_HIGH, 1.8]
    assert deck.count("\nop\n") == len(ring.SIZING_LEVELS)
    for level in ring.SIZING_LEVELS:
        assert f"write sizing_{level}.raw {' '.join(ring.SIZING_VECTORS)}" in deck


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs the given shell lines in place of a simulation."""
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_single_run_stops_at_its_fallback(tmp_path, monkeypatch):
    # the fake run falls back, then would spend 60 s on its transient
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Starting source stepping'\n"
                 "echo 'Warning: source stepping failed'\nsleep 60\necho 'No. of Data Rows : 9'\n")
    start = time.monotonic()
    code, text = spice._batch(tmp_path, "switch", ".control\n.endc\n", 1, stop=spice.FALLBACK)
    assert time.monotonic() - start < 20
    assert code == 0
    assert "source stepping failed" in text and "Data Rows" not in text
    assert text.rstrip().endswith(spice.STOPPED)
    assert (tmp_path / "switch.log").read_text() == text


def test_a_run_without_a_stop_pattern_runs_to_its_end(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: source stepping failed'\necho 'No. of Data Rows : 9'\nexit 3\n")
    code, text = spice._batch(tmp_path, "points", ".control\n.endc\n", 1)
    assert code == 3
    assert "Data Rows" in text and spice.STOPPED not in text


def test_a_run_past_its_minutes_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 60\n")
    start = time.monotonic()
    with pytest.raises(spice.BenchError, match="ran past"):
        spice._batch(tmp_path, "slow", ".control\n.endc\n", 0.02)
    assert time.monotonic() - start < 20
