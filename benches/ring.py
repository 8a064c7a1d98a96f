"""Ring bench: the VCO with its real loads"""
import copy
import json
import math
import re
import sys
import tomllib

import numpy as np

from blocks import START_PARAM, ring_blocks, ring_start
from spice import (ROOT, BenchError, OPTIONS, PATIENT_ITL2, POINT, bits, crossings, fallen_back, frequency, gmin_first, kit_cell, ngspice,
                   patient, read_raw, swing, time_average)

sys.path.insert(0, str(ROOT))
from model import sizing  # noqa: E402

# control window and range
V_LOW, V_MID, V_HIGH = 0.40, 0.70, 1.00
TARGET_MHZ = (800.0, 1000.0)
N_DIV = 16
COUNT_WINDOW = 64                      # reference cycles a band-search count runs over
ONE_COUNT = 1.0 / COUNT_WINDOW         # one count of 64, as a share of the target
TEMPS = (-40.0, 125.0)
SUPPLIES = (1.71, 1.89)

# The kicked ring has settled after about three cycles; frequency is read over the cycles
# after T_START. A first pass at VMID sets each band's run length.
T_START = 3e-9
T_FIRST = 30e-9
RING_CYCLES = 12
DIV_CYCLES = 2.5 * N_DIV + 4           # the first divided edge, then two whole periods


# The wire load that each ring node carried before the VCO was drawn (the second cut's
# estimate), for the pre-layout figure that the drawn ring is held against
PRE_LAYOUT_WIRE = 75e-15

VMID_NOMINAL, GMIN_VMID_OFF = 0.70, 0.05   # V: further off is the bias block's high state
SAVED = "v(rp) v(rn) v(div) v(vmid) v(clkp) v(clkn) i(vddv)"


def ring_deck(corner, points, tag, divide, loads="", index=None):
    """One ngspice session: the VCO with its real loads (divider, output buffer), fed by the
    bias block, swept over points = [(band, vctrl, temp, vdd, t_stop, f_est, divide)], one raw
    file each, TAG_N.raw for the point's number N in `index` (default 0, 1, ...). With `divide`
    the divider runs (released from reset at 2 ns); without, it is held in reset, and its input
    stage loads the ring all the same."""
    v = corner.vdd
    rst = f"PULSE(0 {v} 2n 50p 50p 1 2)" if divide else "0"
    lines = [f"* sicring ring bench {tag}, corner {corner.name}", corner.includes(), loads,
             OPTIONS,
             f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vpdb PDB 0 {v}",
             f"vctrl VCTRL 0 {V_MID}", f"vrst RSTB 0 {rst}"]
    lines += [f"vb{i} B{i} 0 0" for i in range(4)]
    lines += ring_blocks(corner.netlist, extra=(loads,) if loads else ())
    lines += ["* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* start the ring: its operating point is the balanced state",
              *ring_start(), ".control", "set filetype=binary"]
    index = list(range(len(points))) if index is None else index
    for i, (band, vctrl, temp, vdd, t_stop, f_est, _) in zip(index, points):
        lines.append(f"echo {POINT} {i}")              # the log's marker: notes below are this point's
        lines.append(f"alterparam {START_PARAM}={vdd}")
        lines.append("reset")                          # each point from its own operating point
        step = min(20e-12, 1 / (50 * f_est))          # 50 steps a cycle at the fastest expected
        # ngspice can end a run whose stop time is a whole number of steps on a step of 1e-23
        # ("timestep too small"): stop half a step later.
        t_stop = (math.ceil(t_stop / step) + 0.5) * step
        lines += [f"alter vb{b} dc={vdd if bit else 0}" for b, bit in enumerate(bits(band))]
        lines += [f"alter vctrl dc={vctrl}", f"alter vdd dc={vdd}", f"alter vddv dc={vdd}",
                  f"alter vpdb dc={vdd}", f"option temp={temp}",
                  f"save {SAVED}", f"tran {step:.3e} {t_stop:.4e} 0 {step:.3e}",
                  f"write {tag}_{i}.raw {SAVED}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ring_points(corner, points, tag, loads=""):
    """Simulate the points; return one dict a point: band, vctrl, temp, vdd, f (Hz), i_vco (A),
    and the waveforms t, x (RP - RN), div and the lanes' clkp and clkn."""
    divide = {p[6] for p in points}
    if len(divide) != 1:
        raise BenchError("a ring session either divides at every point or at none")
    divide = divide.pop()
    text = ngspice(corner.work, tag, ring_deck(corner, points, tag, divide, loads), points=True)
    redo = fallen_back(text, len(points))
    stuck = []
    if redo:
        # redo fallen-back points with more iterations a step
        deck = patient(ring_deck(corner, [points[i] for i in redo], tag, divide, loads, redo))
        text = ngspice(corner.work, f"{tag}_patient", deck, points=True)
        stuck = fallen_back(text, len(redo), redo)
        print(f"* {tag}: {len(redo)} of {len(points)} operating points solved again with {PATIENT_ITL2} "
              "iterations a step")
    if stuck:
        # Source stepping fails at some mismatch samples, so those points take gmin stepping.
        # It can land the bias block in its high state, so their VMID is checked below.
        ngspice(corner.work, f"{tag}_gmin", gmin_first(patient(
            ring_deck(corner, [points[i] for i in stuck], tag, divide, loads, stuck))))
        print(f"* {tag}: {len(stuck)} of them solved by gmin stepping, as source stepping failed again")
    results = []
    for i, (band, vctrl, temp, vdd, t_stop, f_est, divide) in enumerate(points):
        raw = read_raw(corner.work / f"{tag}_{i}.raw")
        t, x = raw["time"], raw["v(rp)"] - raw["v(rn)"]
        where = f"band {band}, VCTRL {vctrl:.2f} V, {temp:g} C, {vdd:g} V"
        try:
            f = frequency(t, x, t_from=T_START)
        except BenchError as error:
            raise BenchError(f"{where}: {error}") from None
        i_vco = -time_average(t, raw["i(vddv)"], T_START, t_stop)
        vmid = time_average(t, raw["v(vmid)"], T_START, t_stop)
        if i in stuck and abs(vmid - VMID_NOMINAL) > GMIN_VMID_OFF:
            raise BenchError(f"{where}: gmin stepping left the bias block in a wrong state, VMID {vmid:.4f} V")
        results.append(dict(band=band, vctrl=vctrl, temp=temp, vdd=vdd, f=f, i_vco=i_vco,
                            swing=swing(t, x, t_stop), buf_swing=lane_swing(t, raw["v(clkp)"], raw["v(clkn)"], t_stop),
                            vmid=vmid,
                            t=t, x=x, div=raw["v(div)"], clkp=raw["v(clkp)"], clkn=raw["v(clkn)"]))
    return results


def lane_swing(t, clkp, clkn, t_stop):
    """Single-ended peak-to-peak swing at the lanes over the run's last half, the lesser side's."""
    return min(2 * swing(t, clkp, t_stop), 2 * swing(t, clkn, t_stop))


def ring_point(band, vctrl, temp, vdd, f_est, cycles=RING_CYCLES, divide=False):
    """A point whose run lasts the start plus `cycles` periods at the frequency f_est (Hz),
    which must not be above the ring's own there."""
    return (band, vctrl, temp, vdd, T_START + cycles / f_est, f_est, divide)


def divider_misses(point, vdd):
    """1 if the divided clock is not the ring's frequency over 16 in this run, else 0.
    Every complete DIV period after the first must span exactly 16 ring cycles."""
    t, x, div = point["t"], point["x"], point["div"]
    ring = crossings(t, x)
    edges = crossings(t, div, level=vdd / 2)
    if len(edges) < 3:
        return 1
    for a, b in zip(edges[1:-1], edges[2:]):
        if np.count_nonzero((ring >= a) & (ring < b)) != N_DIV:
            return 1
    return 0


def overlap_min_pct(f_lo, f_hi):
    """Least overlap of adjacent bands as a share of the lower band's span, in %."""
    return min(100 * (f_hi[k] - f_lo[k + 1]) / (f_hi[k] - f_lo[k]) for k in range(len(f_lo) - 1))


def uncovered_mhz(f_lo, f_hi, target=TARGET_MHZ):
    """The part of the target span that no band covers between its window edges."""
    spans = sorted((max(lo, target[0]), min(hi, target[1])) for lo, hi in zip(f_lo, f_hi) if hi > lo)
    covered, reach = 0.0, target[0]
    for lo, hi in spans:
        if hi <= reach:
            continue
        covered += hi - max(lo, reach)
        reach = hi
    return (target[1] - target[0]) - covered


def served(f_mid, k, target=TARGET_MHZ):
    """The targets that the search ends on band k for: those nearer its count than its
    neighbours' (between the midpoints), clipped to the range; None if there are none."""
    lo = (f_mid[k - 1] + f_mid[k]) / 2 if k > 0 else -math.inf
    hi = (f_mid[k] + f_mid[k + 1]) / 2 if k < len(f_mid) - 1 else math.inf
    lo, hi = max(lo, target[0]), min(hi, target[1])
    return (lo, hi) if lo <= hi else None


def used_bands(f_mid, target=TARGET_MHZ):
    """Bands the search can end on for some target of the range."""
    return [k for k in range(len(f_mid)) if served(f_mid, k, target)]


def search_margins(f_lo, f_mid, f_hi, slow, fast, target=TARGET_MHZ):
    """Reach margin of each band the search can pick for a target in the range, in %.

    From VMID band k must reach, each way inside the window, the farthest target it serves
    plus one count, plus the frequency drift at fixed band and VCTRL over temperature and
    supply after lock (`slow`: how much the band can slow down, `fast`: how much it can speed
    up, as shares). Returns {band: margin}.
    """
    margins = {}
    for k in used_bands(f_mid, target):
        (lo, hi), f0 = served(f_mid, k, target), f_mid[k]
        need_up = hi / f0 - 1 + ONE_COUNT + slow[k]
        need_down = 1 - lo / f0 + ONE_COUNT + fast[k]
        reach_up = f_hi[k] / f0 - 1
        reach_down = 1 - f_lo[k] / f0
        margins[k] = 100 * min(reach_up - need_up, reach_down - need_down)
    if not margins:
        raise BenchError("no band can serve any target of the range")
    return margins


# Devices the closed-form estimate reads at the ring's operating point: one cell's input pair
# (its two currents are the tail's), the next cell's pair on the first output, and what loads
# that output (OUTP of the first cell): the band bank's always-on unit, the triode device, the
# diode clamp and the pair's own drain.
SIZING_TAIL = ("m.xvco.x1.xpa.msky130_fd_pr__nfet_01v8", "m.xvco.x1.xpb.msky130_fd_pr__nfet_01v8")
SIZING_PAIR = "m.xvco.x2.xpa.msky130_fd_pr__nfet_01v8"
SIZING_BANK = "m.xvco.x1.xlbp.msky130_fd_pr__pfet_01v8_lvt"
SIZING_TRIODE = "m.xvco.x1.xltp.msky130_fd_pr__pfet_01v8_lvt"
SIZING_CLAMP = "m.xvco.x1.xldp.msky130_fd_pr__pfet_01v8"
SIZING_DRAIN = "m.xvco.x1.xpb.msky130_fd_pr__nfet_01v8"
SIZING_NODE = "xvco.o1p"
SIZING_VECTORS = ("i_tail", "c_pair", "g_triode", "g_clamp", "g_output", "vth_clamp", "v_cm", "v_tri")

# the control levels of the operating points: the ends of the measured span, the window's edges
# and its middle, where the load capacitance is read
SIZING_LEVELS = ("zero", "low", "mid", "high", "rail")


def sizing_deck(corner):
    """One ngspice session: the ring's balanced operating point at band 0 at each control level
    of SIZING_LEVELS, one raw file each (sizing_LEVEL.raw)."""
    v = corner.vdd
    levels = dict(zip(SIZING_LEVELS, (0.0, V_LOW, V_MID, V_HIGH, v)))
    lines = [f"* sicring ring operating point, corner {corner.name}", corner.includes(), OPTIONS,
             f"vdd VDD 0 {v}", f"vpdb PDB 0 {v}", f"vctrl VCTRL 0 {V_MID}", "vrst RSTB 0 0"]
    lines += [f"vb{i} B{i} 0 0" for i in range(4)]
    lines += ring_blocks(corner.netlist, supply="VDD")
    lines += [".control", "set filetype=binary"]
    for level, vctrl in levels.items():
        lines += [f"alter vctrl dc={vctrl}", "op",
                  "let i_tail = " + " + ".join(f"@{device}[id]" for device in SIZING_TAIL),
                  f"let c_pair = @{SIZING_PAIR}[cgg]",
                  f"let g_triode = @{SIZING_TRIODE}[gds]",
                  f"let g_clamp = @{SIZING_CLAMP}[gm] + @{SIZING_CLAMP}[gds]",
                  f"let g_output = @{SIZING_BANK}[gds] + @{SIZING_DRAIN}[gds]",
                  f"let vth_clamp = abs(@{SIZING_CLAMP}[vth])",
                  f"let v_cm = v({SIZING_NODE})", "let v_tri = v(xvco.vtri)",
                  f"write sizing_{level}.raw {' '.join(SIZING_VECTORS)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sizing_points(corner):
    """Run the sizing deck on the schematic VCO; return {level: {vector: value}}."""
    # Probe the schematic's devices, because the extraction renumbers them; the estimate reads
    # device figures alone.
    schematic = copy.copy(corner)
    schematic.netlist = schematic_vco(corner)
    ngspice(corner.work, "sizing", sizing_deck(schematic))
    found = {}
    for level in SIZING_LEVELS:
        # a vector taken from a node keeps its voltage type and comes back as v(name)
        raw = read_raw(corner.work / f"sizing_{level}.raw")
        op = {k[2:-1] if k.startswith("v(") else k: float(x[0]) for k, x in raw.items()}
        if not set(SIZING_VECTORS) <= set(op):
            raise BenchError(f"sizing estimate: the operating point at {level} gave only {sorted(op)}")
        found[level] = op
    return found


def sizing_load(op, vdd):
    """The load resistance of one output at an operating point, and whether its clamp conducts."""
    clamp_on = sizing.clamp_conducts(vdd, op["v_cm"], op["vth_clamp"])
    return sizing.load_resistance(op["g_triode"], op["g_clamp"], op["g_output"], clamp_on), clamp_on


def kilohms(conductance):
    """A conductance printed as a resistance."""
    return f"{1e-3 / conductance:.2f} k" if conductance > 0 else "open"


def sizing_estimate(corner, measured_hz, measured_gain):
    """The closed-form tuning range of the cell (model/sizing.py) at band 0 from VCTRL 0 V to
    VDD and its gain over the window, from the ring's balanced operating points, with their
    errors against the measured span and gain. Returns (estimate, error, gain, gain error,
    operating points, loads)."""
    ops = sizing_points(corner)
    c_load = ops["mid"]["c_pair"]
    try:
        loads = {level: sizing_load(op, corner.vdd) for level, op in ops.items()}
        estimate = sizing.tuning_range(loads["rail"][0], loads["zero"][0], c_load, 3)
        window = sizing.tuning_range(loads["high"][0], loads["low"][0], c_load, 3)
        gain = sizing.window_gain(window, V_LOW, V_HIGH)
        return (estimate, sizing.error_pct(estimate, measured_hz), gain, sizing.error_pct(gain, measured_gain),
                ops, loads)
    except ValueError as error:
        raise BenchError(f"sizing estimate: {error}") from None


def phase_noise_1mhz(corner, band, f_est):
    """Free-running phase noise at 1 MHz of one band at VMID, from the noise benches."""
    import sys
    sys.path.insert(0, str(ROOT))
    import noise
    from model.report import band_pn

    data = noise.measure_band_noise(corner, band, V_MID, f_est, f"noise{band}")
    return band_pn(data)


def corner_point(name):
    """The temperature and supply of a corner's own point, from the specification's limits, or
    None for a corner that they do not name."""
    limits = tomllib.loads((ROOT / "signoff" / "sicring.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return float(corner["temp"]), float(corner["vdd"])
    return None


def run_conditions(corner):
    """The conditions of this run as the sign-off names its folder (the corner, then _temp_T and
    _vdd_V for a row's `at`): a set of names, or None for a folder named otherwise (a hand run)."""
    name = corner.work.name
    if name != corner.name and not name.startswith(corner.name + "_"):
        return None
    return set(re.findall(r"_(temp|vdd)_-?[\d.]+", name[len(corner.name):]))


def bench_ring(corner):
    v, temp = corner.vdd, corner.temp
    # Each run makes what the rows that asked for it read. The range rows ask at the temperature
    # and supply extremes (drift, search margin and the divider are checked there), and the
    # stretch rows (phase noise, closed-form estimate) at the corner's own point. The sign-off
    # runs each of these apart even where their values coincide, so the run's conditions decide
    # and not its values.
    point = corner_point(corner.name)
    asked = run_conditions(corner)
    if asked is None:
        extreme = temp in TEMPS and v in SUPPLIES
        own = point == (temp, v)
    else:
        extreme, own = asked == {"temp", "vdd"}, not asked
    # Pass 1: every band at VMID; its frequency sets the length of every later run.
    first = run_ring_points(corner, [ring_point(b, V_MID, temp, v, RING_CYCLES / (T_FIRST - T_START))
                                     for b in range(16)], "mid")
    f_mid = [p["f"] / 1e6 for p in first]
    used = used_bands(f_mid)
    # Pass 2: the window edges of every band. At an extreme, the drift of the bands in use at
    # VMID to the other temperature and supply extremes, and the divider check at every band
    # with VCTRL at VDD (each band's fastest point), band 0 at 0 V and 0.40 V, band 15 at
    # 1.00 V. Elsewhere, band 0 at 0 V and at VDD, for the closed-form estimate.
    others = [(t1, v1) for t1 in TEMPS for v1 in SUPPLIES if (t1, v1) != (temp, v)] if extreme else []
    near = sorted({k for b in used for k in (b - 1, b, b + 1) if 0 <= k < 16})
    hz = [f * 1e6 for f in f_mid]
    # The sign-off's run at a corner's own point (its folder names no condition) serves the
    # stretch rows alone, which read the window edges of band 0 and of the band nearest 1 GHz,
    # not of every band; a hand run makes them all (notes/ci-ring-own-point-edges.md).
    brief = asked == set()
    at_1ghz = min(range(16), key=lambda b: abs(f_mid[b] - 1000))
    edge_bands = sorted({0, at_1ghz}) if brief else list(range(16))
    points = [ring_point(b, V_LOW, temp, v, 0.7 * hz[b]) for b in edge_bands]
    points += [ring_point(b, V_HIGH, temp, v, hz[b]) for b in edge_bands]
    points += [ring_point(b, V_MID, t1, v1, 0.7 * hz[b]) for (t1, v1) in others for b in near]
    if extreme:
        checks = [ring_point(b, v, temp, v, hz[b], DIV_CYCLES, True) for b in range(16)]
        checks += [ring_point(0, vc, temp, v, f, DIV_CYCLES, True)
                   for vc, f in ((0.0, 0.4 * hz[0]), (V_LOW, 0.7 * hz[0]))]
        checks += [ring_point(15, V_HIGH, temp, v, hz[15], DIV_CYCLES, True)]
    else:
        checks = [ring_point(0, vc, temp, v, f, DIV_CYCLES, True) for vc, f in ((0.0, 0.4 * hz[0]), (v, hz[0]))]
    tune = run_ring_points(corner, points, "edges")
    div = run_ring_points(corner, checks, "divider")
    f = {(p["band"], p["vctrl"], p["temp"], p["vdd"]): p["f"] / 1e6 for p in tune}
    f_lo = {b: f[(b, V_LOW, temp, v)] for b in edge_bands}
    f_hi = {b: f[(b, V_HIGH, temp, v)] for b in edge_bands}
    misses = [(p["band"], p["vctrl"]) for p in div if divider_misses(p, v)]
    f_rail = max(p["f"] for p in div) / 1e6
    if brief:
        print(f"* edges run at bands {edge_bands} alone: the range rows are read at the extremes")
    else:
        f_lo, f_hi = [f_lo[b] for b in range(16)], [f_hi[b] for b in range(16)]
        slow = [max([0.0] + [1 - f[(b, V_MID, t1, v1)] / f_mid[b] for t1, v1 in others]) if b in near else 0.0
                for b in range(16)]
        fast = [max([0.0] + [f[(b, V_MID, t1, v1)] / f_mid[b] - 1 for t1, v1 in others]) if b in near else 0.0
                for b in range(16)]
        margins = search_margins(f_lo, f_mid, f_hi, slow, fast)
        margins_no_drift = search_margins(f_lo, f_mid, f_hi, [0.0] * 16, [0.0] * 16)
        kvco = [(f_hi[b] - f_lo[b]) / (V_HIGH - V_LOW) for b in used]

        # the model's parameters from this run: the ring's bands at the window points
        params = dict(corner=corner.name, temp_c=temp, vdd_v=v, n_div=N_DIV,
                      vmid_v=float(np.mean([p["vmid"] for p in first])), window_v=[V_LOW, V_HIGH],
                      vco={"vctrl_v": [V_LOW, V_MID, V_HIGH],
                           "f_hz": [[1e6 * f_lo[b], 1e6 * f_mid[b], 1e6 * f_hi[b]] for b in range(16)]},
                      source={"corner": corner.name, "temp_c": temp, "vdd_v": v, "bench": "benches/ring.py"})
        (corner.work / "model_params.json").write_text(json.dumps(params, indent=1))

        (corner.work / "tuning.csv").write_text(
            "band,f_low_mhz,f_mid_mhz,f_high_mhz,slow_pct,fast_pct\n" + "".join(
                f"{b},{f_lo[b]:.2f},{f_mid[b]:.2f},{f_hi[b]:.2f},{100 * slow[b]:.2f},{100 * fast[b]:.2f}\n" for b in range(16)))
        for b in range(16):
            print(f"* band {b:2d}: {f_lo[b]:7.1f} {f_mid[b]:7.1f} {f_hi[b]:7.1f} MHz at 0.40/0.70/1.00 V"
                  + (f", drift -{100 * slow[b]:.1f}/+{100 * fast[b]:.1f} %" if b in near and extreme else "")
                  + (f", margin {margins[b]:.2f} %" if b in margins else ""))
        for p in div:
            print(f"* divider at band {p['band']}, VCTRL {p['vctrl']:.2f} V: ring {p['f'] / 1e6:.1f} MHz, "
                  + ("missed" if (p["band"], p["vctrl"]) in misses else "divides by 16"))
        print(f"f_low_mhz = {f_lo[0]:.3f}")
        print(f"f_high_mhz = {f_hi[15]:.3f}")
        print(f"overlap_min_pct = {overlap_min_pct(f_lo, f_hi):.3f}")
        print(f"search_margin_no_drift_pct = {min(margins_no_drift.values()):.3f}")
        print(f"swing_min_v = {min(p['swing'] for p in first + tune):.4f}")
        print(f"bands_used = {len(used)}")
        print(f"kvco_min_mhz_v = {min(kvco):.2f}")
        print(f"kvco_max_mhz_v = {max(kvco):.2f}")
    print(f"i_vco_ma = {1e3 * first[at_1ghz]['i_vco']:.4f}")
    lanes = [p for p in first + tune if p["band"] == at_1ghz and (p["temp"], p["vdd"]) == (temp, v)]
    print(f"* output buffer at band {at_1ghz}: " + ", ".join(
        f"{p['buf_swing']:.3f} V at {p['vctrl']:.2f} V ({p['f'] / 1e6:.0f} MHz)" for p in lanes))
    print(f"buf_swing_v = {min(p['buf_swing'] for p in lanes):.4f}")
    if extreme:
        print(f"search_margin_pct = {min(margins.values()):.3f}")
        print(f"drift_max_pct = {100 * max(max(slow[b], fast[b]) for b in used):.3f}")
        print(f"f_fastest_mhz = {f_rail:.2f}")
        print(f"div_errors = {len(misses)}")
    else:
        print("* drift, search margin and the divider are checked at the temperature and supply extremes")
    if not own:
        print("* closed-form estimate and phase noise are made at each corner's own point")
        return

    # extraction against the schematic, at the band nearest 1 GHz and VMID
    report_extracted_ratio(corner, at_1ghz, first[at_1ghz]["f"], hz[at_1ghz])

    # closed-form estimate and free-running phase noise, as figures for the datasheet
    span = {(p["band"], p["vctrl"]): p["f"] for p in div}
    measured = span[(0, v)] - span[(0, 0.0)]
    gain = 1e6 * (f_hi[0] - f_lo[0]) / (V_HIGH - V_LOW)
    estimate, error, gain_estimate, gain_error, ops, loads = sizing_estimate(corner, measured, gain)
    c_load = ops["mid"]["c_pair"]
    for level, vctrl, f_bench in (("zero", 0.0, span[(0, 0.0)]), ("rail", v, span[(0, v)])):
        op, (r_load, clamp_on) = ops[level], loads[level]
        print(f"* sizing at band 0, VCTRL {vctrl:.2f} V: V_CM {op['v_cm']:.3f} V, VTRI {op['v_tri']:.3f} V, "
              f"triode {kilohms(op['g_triode'])}, bank and pair {kilohms(op['g_output'])}, clamp "
              + (kilohms(op["g_clamp"]) if clamp_on else "off")
              + f" (|Vth| {op['vth_clamp']:.3f} V, VDD - V_CM {v - op['v_cm']:.3f} V), R_L {1e-3 * r_load:.2f} k, "
              f"f {sizing.oscillation_frequency(r_load, c_load, 3) / 1e6:.0f} MHz against {f_bench / 1e6:.0f} MHz")
    print(f"* sizing: I_ss {1e6 * ops['mid']['i_tail']:.0f} uA, C_L {1e15 * c_load:.1f} fF (schematic VCO): band 0 "
          f"spans {measured / 1e6:.0f} MHz from 0 V to VDD (extracted VCO), estimate {estimate / 1e6:.0f} MHz")
    print(f"* sizing gain at band 0 over {V_LOW:.2f} to {V_HIGH:.2f} V: estimate {gain_estimate / 1e6:.0f} MHz/V "
          f"against {gain / 1e6:.0f} MHz/V, error {gain_error:.2f} %")
    print(f"estimate_err_pct = {error:.2f}")

    try:
        pn = phase_noise_1mhz(corner, at_1ghz, hz[at_1ghz])
        print(f"* phase noise at band {at_1ghz}, VMID, {f_mid[at_1ghz]:.0f} MHz")
        print(f"pn_1mhz_dbc = {pn:.2f}")
    except BenchError as error:
        print(f"* pn_1mhz_dbc not printed: the noise runs failed ({error})")


def schematic_vco(corner, wire=None):
    """A copy of the corner's netlist whose VCO is the schematic (ip/vco.spice) in place of
    the extraction, with `wire` (farads) on each ring node, or bare without it."""
    text = corner.netlist.read_text()
    found = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b[^\n]*\n", text)
    if not found:
        raise BenchError(f"{corner.netlist} holds no vco block")
    schematic = (ROOT / "ip" / "vco.spice").read_text()
    if wire is not None:
        loads = f"cwp OUTP VSS {wire:.4e}\ncwn OUTN VSS {wire:.4e}\n"
        schematic, count = re.subn(r"(?im)^(\.ends\s+vco_cell\b)", loads + r"\1", schematic)
        if count != 1:
            raise BenchError("ip/vco.spice has no vco_cell block to load")
    name = "vco_bare" if wire is None else "vco_prelayout"
    path = corner.work / f"{name}.spice"
    path.write_text(text[:found.start()] + text[found.end():] + schematic)
    return path


def report_extracted_ratio(corner, band, f_extracted, f_est):
    """Print the extracted ring's frequency over the bare schematic's and over the pre-layout
    schematic's (its wire-load estimate), one band at VMID, the corner's own point."""
    v, temp = corner.vdd, corner.temp
    found = {}
    for label, wire in (("bare", None), ("prelayout", PRE_LAYOUT_WIRE)):
        schematic = copy.copy(corner)
        schematic.netlist = schematic_vco(corner, wire)
        point = run_ring_points(schematic, [ring_point(band, V_MID, temp, v, f_est)], f"schematic_{label}")[0]
        found[label] = point["f"]
    print(f"* band {band}, VMID: extracted {f_extracted / 1e6:.1f} MHz, bare schematic "
          f"{found['bare'] / 1e6:.1f} MHz, pre-layout schematic {found['prelayout'] / 1e6:.1f} MHz")
    print(f"extracted_ratio = {f_extracted / found['bare']:.4f}")
    print(f"extracted_ratio_prelayout = {f_extracted / found['prelayout']:.4f}")


def bench_vco(corner):
    """The VCO alone as a listed cell, with its loads taken from ip/: the window edges of
    every band and the part of 0.8 to 1.0 GHz they leave uncovered."""
    v, temp = corner.vdd, corner.temp
    loads = "".join((ROOT / "ip" / f"{block}.spice").read_text() + "\n" for block in ("bias", "vcobias", "div16", "buf", "cp", "pfd", "lf"))
    loads += kit_cell("sky130_fd_sc_hd__dfrtp_1")

    # band frequencies at VMID set each run's length
    first = run_ring_points(corner, [ring_point(b, V_MID, temp, v, RING_CYCLES / (T_FIRST - T_START))
                                     for b in range(16)], "mid", loads)
    hz = [p["f"] for p in first]

    # window edges
    points = [ring_point(b, V_LOW, temp, v, 0.7 * hz[b]) for b in range(16)]
    points += [ring_point(b, V_HIGH, temp, v, hz[b]) for b in range(16)]
    edges = run_ring_points(corner, points, "edges", loads)
    f_lo = [p["f"] / 1e6 for p in edges[:16]]
    f_hi = [p["f"] / 1e6 for p in edges[16:]]
    for b in range(16):
        print(f"* band {b:2d}: {f_lo[b]:7.1f} {hz[b] / 1e6:7.1f} {f_hi[b]:7.1f} MHz at 0.40/0.70/1.00 V")
    print(f"uncovered_mhz = {uncovered_mhz(f_lo, f_hi):.3f}")
    print(f"f_low_mhz = {f_lo[0]:.3f}")
    print(f"f_high_mhz = {f_hi[15]:.3f}")
