"""Pump bench measures on known answers"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import pump  # noqa: E402
from spice import BenchError  # noqa: E402

WIDTH = pump.NET_WIDTH
RESET = 330e-12


def cycles_for(up, dn, zero=1e-15, drag=10e-12):
    """Charges and widths of the four read cycles for known currents; a net pulse also
    stretches the other side's reset by `drag`."""
    return {pump.BEFORE_UP: (zero, RESET, RESET),
            pump.UP_LEADS: (zero + up * WIDTH - dn * drag, RESET + WIDTH, RESET + drag),
            pump.BEFORE_DN: (zero, RESET, RESET),
            pump.DN_LEADS: (zero + up * drag - dn * WIDTH, RESET + drag, RESET + WIDTH)}


def test_effective_currents_known_answer():
    print("solving known up and down currents")
    up, dn = pump.effective_currents(cycles_for(48e-6, 46e-6))
    assert up == pytest.approx(48e-6, rel=1e-9)
    assert dn == pytest.approx(46e-6, rel=1e-9)


def test_effective_currents_catch_a_factor_and_a_swap():
    up, dn = pump.effective_currents(cycles_for(96e-6, 46e-6))
    assert up == pytest.approx(96e-6, rel=1e-9) and dn == pytest.approx(46e-6, rel=1e-9)
    up, dn = pump.effective_currents(cycles_for(46e-6, 48e-6))
    assert (up, dn) == (pytest.approx(46e-6, rel=1e-9), pytest.approx(48e-6, rel=1e-9))


@pytest.mark.parametrize("damage", ["short", "nan", "missing"])
def test_effective_currents_garbled_input_fails(damage):
    cycles = cycles_for(48e-6, 46e-6)
    if damage == "short":
        q, w_up, w_dn = cycles[pump.UP_LEADS]
        cycles[pump.UP_LEADS] = (q, RESET + WIDTH / 4, w_dn)
    elif damage == "nan":
        q, w_up, w_dn = cycles[pump.DN_LEADS]
        cycles[pump.DN_LEADS] = (q, w_up, float("nan"))
    else:
        del cycles[pump.BEFORE_DN]
    with pytest.raises((BenchError, KeyError)):
        pump.effective_currents(cycles)


def test_mismatch_and_nominal_error():
    assert pump.mismatch(51e-6, 49e-6) == pytest.approx(0.04)
    assert pump.mismatch(49e-6, 51e-6) == pytest.approx(0.04)
    assert pump.mismatch(100e-6, 50e-6) == pytest.approx(2 / 3)
    assert pump.nominal_error(45e-6, 52e-6, 50e-6) == pytest.approx(0.1)
    assert pump.nominal_error(52e-6, 45e-6, 50e-6) == pytest.approx(0.1)
    for up, dn in ((0.0, 50e-6), (50e-6, -1e-6), (float("nan"), 50e-6)):
        with pytest.raises(BenchError):
            pump.mismatch(up, dn)
    with pytest.raises(BenchError):
        pump.nominal_error(50e-6, 50e-6, 0.0)


def test_worst_takes_the_largest_size_in_either_order():
    a, b = dict(code=5, x=-3.0), dict(code=6, x=2.0)
    assert pump.worst([a, b], "x") == (a, -3.0)
    assert pump.worst([b, a], "x") == (a, -3.0)
    c = dict(code=0, x=4.0)
    assert pump.worst([a, c], "x") == (c, 4.0)
    assert pump.worst([c, a], "x") == (c, 4.0)
    with pytest.raises(BenchError):
        pump.worst([], "x")
    with pytest.raises(BenchError):
        pump.worst([a, dict(code=1, x=float("nan"))], "x")


def test_node_step_known_answer_and_sign():
    print("reading a node's step between rest and VCP")
    t = np.linspace(0, 10e-9, 1001)
    x = np.where(t < 5e-9, 0.230, 0.218)
    assert pump.node_step(t, x, 2e-9, 7e-9) == pytest.approx(-0.012)
    assert pump.node_step(t, x[::-1].copy(), 2e-9, 7e-9) == pytest.approx(0.012)
    assert pump.node_step(t, 2 * x, 2e-9, 7e-9) == pytest.approx(-0.024)
    for rest, on in ((7e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9)):
        with pytest.raises(BenchError):
            pump.node_step(t, x, rest, on)


def steered_raw(sink_step, source_step):
    """A run whose sink moves during the net DN cycle and whose source moves during the net UP cycle."""
    ref, div, t_stop = pump.plan()
    t = np.linspace(0, t_stop, 20001)
    sink = np.full_like(t, 0.23)
    source = np.full_like(t, 1.41)
    sink[(t > div[pump.DN_LEADS]) & (t < ref[pump.DN_LEADS] + 1e-9)] += sink_step
    source[(t > ref[pump.UP_LEADS]) & (t < ref[pump.UP_LEADS] + 1e-9)] += source_step
    return t, ref, {pump.STEERED["sink"]: sink, pump.STEERED["source"]: source}


def net_cycles(ref):
    """Pulse edges of the two net cycles, falling 0.6 ns after their REF edge."""
    edges = (ref[pump.UP_LEADS], ref[pump.UP_LEADS] + 0.6e-9)
    return {pump.UP_LEADS: (0, 0, 0, edges, edges), pump.DN_LEADS: (0, 0, 0, (ref[pump.DN_LEADS], ref[pump.DN_LEADS] + 0.6e-9),
                                                                     (ref[pump.DN_LEADS], ref[pump.DN_LEADS] + 0.6e-9))}


def test_steered_steps_read_each_side_in_its_own_net_cycle():
    t, ref, raw = steered_raw(-0.011, 0.023)
    assert pump.steered_steps(t, raw, ref, net_cycles(ref)) == (pytest.approx(-0.011), pytest.approx(0.023))
    t, ref, raw = steered_raw(0.023, -0.011)
    assert pump.steered_steps(t, raw, ref, net_cycles(ref)) == (pytest.approx(0.023), pytest.approx(-0.011))
    del raw[pump.STEERED["source"]]
    with pytest.raises(BenchError):
        pump.steered_steps(t, raw, ref, net_cycles(ref))


def test_reference_current():
    name = f"i({pump.IREF_METER})"
    assert pump.reference_current({name: np.array([24.8e-6, 30e-6])}) == pytest.approx(24.8e-6)
    for bad in ({name: np.array([-24.8e-6])}, {name: np.array([float("nan")])}, {name: np.array([])}, {}):
        with pytest.raises(BenchError):
            pump.reference_current(bad)


def point(code, vcp, **values):
    base = dict(code=code, vcp=vcp, up=50e-6, dn=50e-6, mismatch=0.01, nominal=0.02, gain=0.01, zero_c=0.5e-15,
                step_v=0.004, sink_v=0.004, source_v=-0.002, iref=25e-6)
    return {**base, **values}


def test_pump_figures_take_their_rows_scopes():
    read = [point(5, 0.4, zero_c=-1.8e-15, step_v=-0.012), point(6, 1.0, zero_c=1.2e-15, mismatch=0.03, gain=-0.004),
            point(0, 0.7, zero_c=4e-15, mismatch=0.04, step_v=0.05, iref=27e-6),
            point(15, 0.4, nominal=0.12, gain=0.03, mismatch=0.045), point(9, 0.7, mismatch=0.08, gain=0.06)]
    figures = pump.pump_figures(read, [5, 6], 4)
    assert figures["zero_charge_fc"][0] == pytest.approx(-1.8)
    assert figures["zero_charge_all_codes_fc"][0] == pytest.approx(4.0)
    assert figures["up_down_pct"][0] == pytest.approx(3.0) and figures["up_down_pct"][1]["code"] == 6
    assert figures["up_down_all_codes_pct"][0] == pytest.approx(8.0)
    assert figures["nominal_pct"][0] == pytest.approx(12.0)
    assert figures["gain_pct"][0] == pytest.approx(1.0)
    assert figures["gain_all_codes_pct"][0] == pytest.approx(6.0)
    assert figures["step_mv"][0] == pytest.approx(-12.0)
    assert figures["step_all_codes_mv"][0] == pytest.approx(50.0)
    assert figures["iref_ua"][0] == pytest.approx(25.4)
    swapped = pump.pump_figures(read[::-1], [5, 6], 4)
    assert swapped["up_down_pct"][0] == pytest.approx(3.0) and swapped["zero_charge_fc"][0] == pytest.approx(-1.8)
    with pytest.raises(BenchError):
        pump.pump_figures(read, [5, 7], 4)
    with pytest.raises(BenchError):
        pump.pump_figures([p for p in read if p["code"] != 6], [5, 6], 4)


def test_bench_codes_cover_every_code():
    assert pump.bench_codes([5, 6], 4) == list(range(16))
    assert pump.bench_codes([1], 2) == [0, 1, 2, 3]


def test_pump_circuit_meters_the_reference(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text() + "\n"
                               for cell in ("vco", "vcobias", "div16", "pfd", "cp", "lf", "buf", "bias")))

    class Corner:
        vdd = 1.8
    Corner.netlist = netlist
    lines = pump.pump_circuit(Corner(), "VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IREF VMID VCP".split())
    assert f"{pump.IREF_METER} IBCP IREFM 0" in lines
    assert lines[-1].split()[12] == "IREFM"
    # the other bias lines end in their blocks' diodes, and no source holds one
    assert {l.split()[0] for l in lines if l.split()[1:3] in (["IBVCO", "IBVCO"], ["IBDIV", "IBDIV"], ["IBBUF", "IBBUF"])} \
        == {"xib_xvcobias_ib", "xmib_xdiv_ib", "xmb_xbuf_ib"}
    assert not [l for l in lines if l[0] in "vi" and l.split()[2] == "0" and l.split()[1] in {"IBVCO", "IBDIV", "IBBUF", "IBCP"}]


def test_window_landed():
    good = "@window\nv(vcp) = 7.0001e-01\nother\n@window\nnote\nv(vcp) = 6.9990e-01\n"
    pump.window_landed(good, "known", 2)
    with pytest.raises(BenchError):
        pump.window_landed(good, "known", 3)
    with pytest.raises(BenchError):
        pump.window_landed("@window\nv(vcp) = 7.1e-01\n", "off", 1)
    with pytest.raises(BenchError):
        pump.window_landed("v(vcp) = 7.0e-01\n", "unmarked", 1)


def test_nodesets_name_and_skip_nodes():
    reference = {"xcp.sink": 0.285, "vmid": 0.7067, "up": 0.0, "vcp": 0.7}
    cards = pump.nodesets(reference, "xtop.", skip=("vcp",))
    assert cards == [".nodeset v(xtop.xcp.sink)=0.285000 v(xtop.vmid)=0.706700 v(xtop.up)=0.000000"]
    many = {f"xcp.n{k}": 0.1 * k for k in range(20)}
    assert [len(card.split()) - 1 for card in pump.nodesets(many)] == [8, 8, 4]


def test_pump_landed_checks_every_started_node():
    reference = {"xcp.sink": 0.285, "vmid": 0.7067, "xlf.n1": 0.70}
    close = {"v(xcp.sink)": np.array([0.2862, 0.5]), "v(vmid)": np.array([0.7067]), "v(xlf.n1)": np.array([0.70])}
    pump.pump_landed(close, reference, "known")
    filter_off = dict(close, **{"v(xlf.n1)": np.array([-0.64])})
    with pytest.raises(BenchError):
        pump.pump_landed(filter_off, reference, "filter off")
    pump.pump_landed(filter_off, reference, "filter skipped", skip=("xlf.n1",))
    with pytest.raises(BenchError):
        pump.pump_landed({"v(xcp.sink)": np.array([0.285])}, reference, "missing node")
    top = {"xtop.xcp.sink": 0.2851, "xtop.vmid": 0.7067, "xtop.xlf.n1": 0.7}
    pump.pump_landed(top, reference, "top level", "xtop.")


def test_pump_noise_current_leaves_out_the_filter():
    # two pump devices and the filter's R1 on a 1 Mohm node: the pump's own current noise
    f = np.array([1e3, 1e6])
    z = 1e6
    pump_a, pump_b, r1 = np.array([3e-6, 1e-6]), np.array([4e-6, 2e-6]), np.array([5e-6, 1e-6])
    onoise = np.sqrt(pump_a ** 2 + pump_b ** 2 + r1 ** 2)
    raw = {"frequency": f, "onoise_spectrum": onoise, "inoise_spectrum": onoise / z,
           "onoise.m.xcp.xsnka.msky130_fd_pr__nfet_01v8": pump_a,
           "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": pump_b,
           "onoise_r.xlf.xr1.x0.rbody": r1}
    got = pump.pump_noise_current(raw, "known")
    assert np.allclose(got, (pump_a ** 2 + pump_b ** 2) / z ** 2)
    assert pump.is_bench_element("r.xlf.xr1.x0.rbody")
    assert not pump.is_bench_element("m.xcp.xsnka.msky130_fd_pr__nfet_01v8")
    del raw["inoise_spectrum"]
    with pytest.raises(BenchError):
        pump.pump_noise_current(raw, "no input noise")
