"""Transistor loop bench"""
import json
import math
import re

import numpy as np

import model_bench
import pump
from model import pumptable, search, step
from model.params import ParamError, parse
from blocks import ring_start
from ring import N_DIV
from spice import (BenchError, NODESET_OPTIONS, Session, optran, patient, bits, crossings, kit_cell, ngspice,
                   read_raw, time_average)

F_REF = 62.5e6                          # the loop runs at 62.5 MHz, 1.0 GHz out
PERIOD = 1 / F_REF
# 40 steps a ring cycle and reltol 2e-3 run the loop 1.6 times faster than 50 steps and
# 1e-3; the held ring's frequency moved 0.09 % between the two at tt (decks not kept).
STEP = 25e-12
# The loop solves one operating point in a session that has no second try, so it takes the
# second try's iterations a step from the start (benches/spice.py). Newton's method from the
# pump's nodesets fails on the ring and divider, which have none, so gmin stepping comes next
# and source stepping last; the pump's nodes are then checked against its own operating point.
LOOP_OPTIONS = patient(NODESET_OPTIONS).replace(" gminsteps=0", "") + " reltol=2e-3"
REF_EDGE = 100e-12                      # the reference source's rise and fall
T_RELEASE_AFTER = 120e-9                # the first aligned REF edge after this follows the close
HOLD_DELAY = 0.3e-9                     # HOLD follows its REF edge as a flip-flop's output would

# settling, checked at every stop
CHECK_EVERY = 0.5e-6
CAP = 5.0e-6                            # simulated time after release at which the run gives up
SLOPE_LIMIT = 4e-3 / 1e-6               # VCTRL, V/s
PHASE_DRIFT_LIMIT = 10e-12 / 1e-6       # the phase error's 32-cycle mean, s/s
MEAN_CYCLES = 32
LOCK_TOL = 0.01                         # of a reference period, about the settled phase


def pair_edges(ref, div):
    """Each REF edge with the DIV edge nearest it: DIV minus REF."""
    if len(ref) == 0 or len(div) == 0:
        raise BenchError("no reference or divided edges to pair")
    k = np.clip(np.searchsorted(div, ref), 1, len(div) - 1)
    before, after = div[k - 1], div[np.minimum(k, len(div) - 1)]
    pick = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    return pick - ref


def slips(ref, div, t_release, period=PERIOD):
    """Cycle slips after release: how far the count of DIV edges strays from the count of
    REF edges, each counted from the release on. DIV edges are counted up to half a period
    after each REF edge, so a phase error that crosses zero is not a slip."""
    ref, div = ref[ref >= t_release], div[div >= t_release]
    if len(ref) < 2:
        raise BenchError("too few reference edges after release to count slips")
    counted = np.searchsorted(div, ref + period / 2)
    diff = counted - np.arange(len(ref))
    return int(np.max(np.abs(diff - diff[0])))


def slope(t, x, t0, t1):
    """Least-squares slope of x over [t0, t1], on a uniform grid (ripple averages out)."""
    if t1 - t0 <= 0 or t[0] > t0 or t[-1] < t1:
        raise BenchError("a slope window lies outside the run")
    grid = np.linspace(t0, t1, 4001)
    return np.polyfit(grid - t0, np.interp(grid, t, x), 1)[0]


def settled(t, vctrl, ref_edges, errors, t_release, t_now):
    """(settled, VCTRL slope over the last microsecond, drift of the 32-cycle mean phase
    error over the last CHECK_EVERY): both under their limits."""
    if t_now - t_release < 1e-6 + 1e-12:
        return False, None, None
    rate = slope(t, vctrl, t_now - 1e-6, t_now)
    now = errors[ref_edges <= t_now][-MEAN_CYCLES:]
    then = errors[ref_edges <= t_now - CHECK_EVERY][-MEAN_CYCLES:]
    if len(now) < MEAN_CYCLES or len(then) < MEAN_CYCLES:
        return False, rate, None
    drift = (now.mean() - then.mean()) / CHECK_EVERY
    return abs(rate) < SLOPE_LIMIT and abs(drift) < PHASE_DRIFT_LIMIT, rate, drift


def lock_time(ref_edges, errors, period, tol=LOCK_TOL):
    """First REF edge from which the phase error stays within tol of a period of its settled
    value (the mean of the last 32 cycles) to the end; None if only the last cycles do."""
    final = errors[-MEAN_CYCLES:].mean()
    outside = np.nonzero(np.abs(errors - final) > tol * period)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first > len(errors) - MEAN_CYCLES:
        return None, final
    return ref_edges[first], final


def spur_dbc(t, vctrl, t0, t1, f_ref, kvco_hz_v):
    """Reference spur from the control line's ripple at f_ref: narrow-band FM, J1/J0 ~ beta/2."""
    grid = np.linspace(t0, t1, int(round((t1 - t0) * f_ref)) * 64, endpoint=False)
    x = np.interp(grid, t, vctrl)
    amp = 2 * abs(np.mean((x - x.mean()) * np.exp(-2j * np.pi * f_ref * grid)))
    beta = kvco_hz_v * amp / f_ref
    return 20 * math.log10(max(beta / 2, 1e-12)), amp


# The settling run: the ring and divider behavioural, fitted to this corner's ring benches; the
# bias block, PFD, pump and filter on transistors. DIV's edges rise in about 56 ps (10 to 90 %).
DIV_SHARPNESS = 100
SETTLE_STEP = "50p"
# The check on transistors alone: the whole loop started in lock, its divider released from
# reset, and REF placed LOCK_LEAD before or after DIV's first edge for LOCK_CYCLES cycles.
LOCK_CYCLES = 10
LOCK_LEAD = PERIOD / 16
LOCK_RESET = 5e-9                      # DIV_RSTB rises here, once the ring runs
LOCK_HOLD = 0.1e-9                     # HOLD clears the PFD for the operating point only
REF_BUFFER = 0.15e-9                   # REF's kit buffer, about
FILTER_NODES = ("xtop.vcp", "xtop.xlf.n1", "vctrl")
LOCK_SKIP = ("vcp", "vctrl", "xlf.n1")  # the pump's reference nodes that FILTER_NODES set


def behavioural_ring(params, band, t_div, v):
    """VCTRL through the ring's measured control path to the band's fitted curve; DIV's phase
    counts the ring's cycles over 16 from HOLD's fall and rises at t_div while held."""
    tuning = params.tuning
    lines = ["* control path: the direct share and each branch's poles, as the control step fitted them"]
    taps = [f"{tuning['direct']:.9g}*v(VCTRL)"]
    for k, branch in enumerate(tuning["branches"]):
        source = "VCTRL"
        if branch.get("resonance"):
            # a series R and L into 1 pF: w0^2 / (s^2 + 2 zeta w0 s + w0^2)
            f_hz, zeta = branch["resonance"]
            w0 = 2 * math.pi * f_hz
            node = f"TP{k}R"
            lines += [f"e{node} {node}I 0 {source} 0 1", f"r{node} {node}I {node}L {2 * zeta / (w0 * 1e-12):.6e}",
                      f"l{node} {node}L {node} {1 / (w0 ** 2 * 1e-12):.6e}", f"c{node} {node} 0 1p"]
            source = node
        for j, tau in enumerate(branch["tau_s"]):
            node = f"TP{k}X{j}"
            lines += [f"e{node} {node}I 0 {source} 0 1", f"r{node} {node}I {node} 1k", f"c{node} {node} 0 {tau / 1e3:.6e}"]
            source = node
        taps.append(f"{branch['share']:.9g}*v({source})")
    lines.append("bveff VEFF 0 V = " + " + ".join(taps))
    low, high = params.vco_vctrl_v[0], params.vco_vctrl_v[-1]
    a, b, c = (float(x) for x in np.polyfit(params.vco_vctrl_v, params.vco_f_hz[band], 2))
    lines += ["* the band's curve, held at the window's edges, less 16 REF cycles: DIV's phase in cycles",
              f"bvx VX 0 V = min(max(v(VEFF), {low}), {high})",
              f"bdev 0 PH I = (({a:.12e}*v(VX)*v(VX) + {b:.12e}*v(VX) + {c:.12e}) / {N_DIV} - {F_REF:.9e})"
              f" * 1e-9 * (1 - v(HOLD) / {v})",
              "cph PH 0 1n", "rph PH 0 1e12",
              f"bdivs DIVS 0 V = {v / 2} * (1 + tanh({DIV_SHARPNESS} * sin(6.283185307179586 * "
              f"({F_REF:.9e} * (time - {t_div:.9e}) + v(PH)))))"]
    return lines


def settling_deck(corner, params, band, code, code_bits, t_src, t_release, t_div, reference):
    v = corner.vdd
    ports, _ = pump.pump_codes(corner)
    circuit = [line if not line.startswith("vhold ") else
               f"vhold HOLD 0 PWL(0 {v} {t_release:.6e} {v} {t_release + REF_EDGE:.6e} 0)"
               for line in pump.pump_circuit(corner, ports)]
    lines = [f"* sicring settling run, behavioural ring and divider, corner {corner.name}", corner.includes(),
             kit_cell(pump.CLOCK_BUFFER), patient(NODESET_OPTIONS), *circuit, *pump.nodesets(reference),
             *pump.pfd_circuit(), *pump.filter_circuit(),
             f"vrefsrc REFS 0 PULSE(0 {v} {t_src:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})"]
    lines += [f"vp{i} P{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(code, code_bits))]
    lines += behavioural_ring(params, band, t_div, v)
    lines += [".save v(ref) v(div) v(vctrl) v(vmid)", ".end"]
    return "\n".join(lines) + "\n"


def settling_run(corner, params, band, code, code_bits):
    """The settling run, checked every CHECK_EVERY after release until its phase error has
    settled: (times, VCTRL, REF and DIV edges after release, their errors, release, VCTRL slope)."""
    v = corner.vdd
    t_src = 2e-9
    t_ref_edge = t_src + REF_EDGE / 2 + PERIOD * math.ceil((T_RELEASE_AFTER - t_src) / PERIOD)
    t_release = t_ref_edge - PERIOD / 2 + HOLD_DELAY
    t_div = t_ref_edge + PERIOD / 8
    reference = pump.pump_reference(corner, "settle_pump_op", code, hold=True, vcp=None)
    deck = settling_deck(corner, params, band, code, code_bits, t_src, t_release, t_div, reference)
    (corner.work / "settle.sp").write_text(deck)
    # Check the operating point in a batch run of the same deck: its .save list keeps the
    # session's operating point from holding the pump's nodes.
    check = re.sub(r"(?m)^\.save .*\n", "", deck).replace("\n.end\n", "\n.control\nset filetype=binary\nop\n"
                                                          "write settle_op.raw\n.endc\n.end\n")
    ngspice(corner.work, "settle_op", check)
    pump.pump_landed(read_raw(corner.work / "settle_op.raw"), reference, "the settling run")

    run = Session(corner.work, "settle")
    run.command(f"source {corner.work / 'settle.sp'}")
    run.command(optran(deck))
    t_check = t_release + CHECK_EVERY
    run.command(f"stop when time > {t_check:.6e}")
    run.command(f"tran {SETTLE_STEP} {t_release + CAP + 1e-9:.6e} 0 {SETTLE_STEP}")
    while True:
        t = run.vector("time")
        vctrl = run.vector("vctrl")
        ref = crossings(t, run.vector("ref"), v / 2)
        div = crossings(t, run.vector("div"), v / 2)
        if not len(div):
            raise BenchError("no DIV edge in the settling run")
        ref_after = ref[(ref >= t_release) & (ref <= div[-1])]
        errors = pair_edges(ref_after, div)
        done, rate, drift = settled(t, vctrl, ref_after, errors, t_release, t[-1])
        print(f"* settling run, {1e6 * (t[-1] - t_release):.2f} us after release: VCTRL {vctrl[-1]:.4f} V"
              + (f", slope {rate * 1e-3:+.2f} mV/us" if rate is not None else "")
              + (f", phase mean moving {drift * 1e6:+.1f} ps/us" if drift is not None else ""), flush=True)
        if done or t[-1] >= t_release + CAP:
            break
        t_check += CHECK_EVERY
        run.command("delete all")
        run.command(f"stop when time > {t_check:.6e}")
        run.command("resume")
    np.savetxt(corner.work / "vctrl.csv", np.column_stack([np.linspace(0, t[-1], 4000),
                                                           np.interp(np.linspace(0, t[-1], 4000), t, vctrl)]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    np.savetxt(corner.work / "phase.csv", np.column_stack([ref_after, errors]), delimiter=",",
               header="ref_edge_s,div_minus_ref_s", comments="")
    if not done:
        raise BenchError(f"the settling run had not settled {CAP * 1e6:.1f} us after release (band {band}, pump code "
                         f"{code}); see {corner.work / 'phase.csv'}")
    vmid = run.vector("vmid")
    return dict(t=t, vctrl=vctrl, ref=ref, div=div, ref_after=ref_after, errors=errors, t_release=t_release,
                rate=rate, vctrl_release=float(np.interp(t_release, t, vctrl)), vmid=float(vmid[-1]))


def lock_deck(corner, band, code, code_bits, v_lock, t_ref, reference, period=PERIOD):
    """The whole transistor loop started in lock: the filter at v_lock, HOLD high for the
    operating point alone, the divider out of reset at LOCK_RESET, REF's first edge at t_ref
    (None: REF stays low). The operating point starts from the pump's own (`reference`)."""
    v = corner.vdd
    ref = (f"PULSE(0 {v} {t_ref - REF_BUFFER - REF_EDGE / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
           f"{period / 2 - REF_EDGE:.6e} {period:.6e})" if t_ref is not None else "0")
    lines = [f"* sicring transistor loop started in lock, corner {corner.name}", corner.includes(parent=True),
             kit_cell("sky130_fd_sc_hd__clkbuf_2"), LOOP_OPTIONS,
             f"vdd VDD 0 {v}", f"vrefsrc REFS 0 {ref}",
             "xrefbuf REFS 0 0 VDD VDD REF sky130_fd_sc_hd__clkbuf_2",
             f"vpdb PDB 0 {v}",
             f"vrst DIV_RSTB 0 PWL(0 0 {LOCK_RESET:.3e} 0 {LOCK_RESET + REF_EDGE:.3e} {v})",
             f"vhold HOLD 0 PWL(0 {v} {LOCK_HOLD:.3e} {v} {LOCK_HOLD + REF_EDGE:.3e} 0)"]
    lines += [f"vb{i} B{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(band))]
    lines += [f"vp{i} P{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(code, code_bits))]
    pumps = " ".join(f"P{i}" for i in range(code_bits))
    lines += [f"xtop VDD 0 REF PDB DIV_RSTB HOLD B0 B1 B2 B3 {pumps} CLKP CLKN DIV VCTRL sicring",
              "* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* start the ring, and the filter where the settling run locked",
              *ring_start("xtop.xvco", outputs=("xtop.rp", "xtop.rn")),
              ".ic " + " ".join(f"v({node})={v_lock:.6f}" for node in FILTER_NODES),
              "* the pump's own operating point",
              *pump.nodesets(reference, "xtop.", skip=LOCK_SKIP)]
    return "\n".join(lines) + "\n"


def lock_reference(corner, code, v_lock):
    """The pump's own operating point as the lock decks start: HOLD high, VCP at v_lock."""
    return pump.pump_reference(corner, "lock_pump_op", code, hold=True, vcp=v_lock)


def lock_cycles(corner, band, code, code_bits, v_lock, lead, t_first_div, reference, period=PERIOD):
    """LOCK_CYCLES reference cycles on transistors, REF `lead` before DIV's first edge: the
    count of DIV edges against REF's, whether the phase error shrank and C1 moved the way
    that shrinks it, and the supply current's mean over the last four cycles."""
    v = corner.vdd
    tag = f"lock_{'lag' if lead > 0 else 'lead'}"
    t_ref = t_first_div - lead
    t_stop = t_ref + (LOCK_CYCLES + 0.25) * period
    checked = pump.checked_nodes(reference, "xtop.", LOCK_SKIP)
    saved = " ".join(["v(ref) v(div) v(xtop.xlf.n1) i(vdd)"] + [f"v({name})" for name in checked])
    deck = lock_deck(corner, band, code, code_bits, v_lock, t_ref, reference, period) + (
        f".control\nset filetype=binary\nsave {saved}\ntran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}\n"
        f"write {tag}.raw {saved}\n.endc\n.end\n")
    ngspice(corner.work, tag, deck, minutes=60)
    raw = read_raw(corner.work / f"{tag}.raw")
    pump.pump_landed(raw, reference, tag, "xtop.", LOCK_SKIP)
    t = raw["time"]
    ref = crossings(t, raw["v(ref)"], v / 2)
    div = crossings(t, raw["v(div)"], v / 2)
    ref = ref[ref > t_ref - period / 2]
    if len(ref) < LOCK_CYCLES:
        raise BenchError(f"{tag}: {len(ref)} REF edges, not {LOCK_CYCLES}")
    window = (div > ref[0] - period / 2) & (div < ref[-1] + period / 2)
    errors = pair_edges(ref, div)
    count_error = abs(int(np.count_nonzero(window)) - len(ref)) + slips(ref, div, ref[0] - period / 2, period)
    c1 = raw["v(xtop.xlf.n1)"]
    moved = float(np.interp(ref[-1], t, c1) - np.interp(ref[0], t, c1))
    right = abs(errors[-1]) < abs(errors[0]) and moved * errors[0] > 0
    power = v * -time_average(t, raw["i(vdd)"], ref[-5], ref[-1])
    print(f"* {tag}: DIV minus REF {errors[0] * 1e12:+.0f} ps at the first REF edge, {errors[-1] * 1e12:+.0f} ps "
          f"at the last; C1 moved {moved * 1e3:+.3f} mV; {np.count_nonzero(window)} DIV edges to {len(ref)} REF edges",
          flush=True)
    return count_error, 0 if right else 1, power


def first_div_edge(corner, band, code, code_bits, v_lock, reference, period=PERIOD):
    """DIV's first rising edge after its reset, from the same deck with REF held low."""
    tag = "lock_align"
    t_stop = LOCK_RESET + 1.5 * period
    saved = " ".join(["v(div)"] + [f"v({name})" for name in pump.checked_nodes(reference, "xtop.", LOCK_SKIP)])
    deck = lock_deck(corner, band, code, code_bits, v_lock, None, reference) + (
        f".control\nset filetype=binary\nsave {saved}\ntran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}\n"
        f"write {tag}.raw {saved}\n.endc\n.end\n")
    ngspice(corner.work, tag, deck, minutes=60)
    raw = read_raw(corner.work / f"{tag}.raw")
    pump.pump_landed(raw, reference, tag, "xtop.", LOCK_SKIP)
    edges = crossings(raw["time"], raw["v(div)"], corner.vdd / 2)
    edges = edges[edges > LOCK_RESET]
    if not len(edges):
        raise BenchError("no DIV edge after the divider's reset in the alignment run")
    return float(edges[0])


def bench_loop(corner):
    """The loop from the band the search picks, VCTRL at VMID and an eighth-period phase error:
    the settling run with the ring and divider behavioural, until its phase error has
    settled; then ten reference cycles on transistors alone, started in lock, each way."""
    code_bits = corner.pump_bits()

    # the model's measurements at this corner, and the band the search picks
    data = model_bench.measure(corner, noise=False)
    (corner.work / "model_params.json").write_text(json.dumps(data, indent=1))
    try:
        params = parse(data, need=("vco", "tuning", "pump", "filter", "pfd", "bias"))
        table = pumptable.read_table()
    except (ParamError, OSError, ValueError) as error:
        raise BenchError(f"the model's parameters or pump table: {error}") from None
    f_mid = [float(params.f_vco(b, params.vmid_v)) for b in range(16)]
    band = search.band_search(f_mid, F_REF, N_DIV)[0]
    code = table[band]
    target = N_DIV * F_REF

    # settle with the behavioural ring
    run = settling_run(corner, params, band, code, code_bits)
    t, vctrl, ref, div, t_release = run["t"], run["vctrl"], run["ref"], run["div"], run["t_release"]
    ref_after, errors = run["ref_after"], run["errors"]
    f_start = float(params.f_vco(band, run["vctrl_release"]))
    print(f"* band {band}, pump code {code}; the ring at {f_start / 1e6:.2f} MHz at release "
          f"({100 * (f_start / target - 1):+.3f} % from the target), VCTRL {run['vctrl_release']:.4f} V")
    locked_at, offset = lock_time(ref_after, errors, PERIOD)
    if locked_at is None:
        raise BenchError("the settling run's phase error never stayed near its settled value")
    t0, t1 = ref_after[-MEAN_CYCLES], ref_after[-1]
    vctrl_locked = time_average(t, vctrl, t0, t1)
    after = t >= t_release
    kvco = params.kvco(band, vctrl_locked)
    spur, ripple = spur_dbc(t, vctrl, t0, t1, F_REF, kvco)
    slipped = slips(ref, div, t_release)
    try:
        model_errors = step.model_trajectory(params, band, code, F_REF, f_start / N_DIV, ref_after, lag=errors[0])
        step_err = step.step_err_pct(model_errors, errors)
    except (ValueError, ParamError) as error:
        raise BenchError(f"the step comparison: {error}") from None
    np.savetxt(corner.work / "phase.csv", np.column_stack([ref_after, errors, model_errors]), delimiter=",",
               header="ref_edge_s,div_minus_ref_s,model_s", comments="")

    # ten cycles on transistors, started in lock, REF before and after DIV
    reference = lock_reference(corner, code, vctrl_locked)
    t_first_div = first_div_edge(corner, band, code, code_bits, vctrl_locked, reference)
    checks = [lock_cycles(corner, band, code, code_bits, vctrl_locked, lead, t_first_div, reference)
              for lead in (LOCK_LEAD, -LOCK_LEAD)]

    f3 = [float(params.f_vco(band, x)) / 1e6 for x in params.vco_vctrl_v]
    print(f"* band {band}: f at 0.40/0.70/1.00 V = " + "/".join(f"{f:.1f}" for f in f3) + " MHz")
    print(f"* VCTRL after release: {vctrl[after].min():.4f} to {vctrl[after].max():.4f} V; locked "
          f"{vctrl_locked:.4f} V; ripple {ripple * 1e3:.3f} mV at 62.5 MHz")
    print("* from the settling run (behavioural ring and divider): lock_us, settled_us, vctrl_*, slips, "
          "spur_dbc, step_err_pct, phase_offset_ps; from the transistor runs started in lock: "
          "count_errors, sign_errors, power_mw")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"start_offset_pct = {100 * (f_start / target - 1):.4f}")
    print(f"start_phase_ps = {errors[0] * 1e12:.1f}")
    print(f"vctrl_locked_v = {vctrl_locked:.4f}")
    print(f"vctrl_min_v = {vctrl[after].min():.4f}")
    print(f"vctrl_max_v = {vctrl[after].max():.4f}")
    print(f"vctrl_slope_mv_us = {abs(run['rate']) * 1e-3:.4f}")
    print(f"slips = {slipped}")
    print(f"settled_us = {(t[-1] - t_release) * 1e6:.3f}")
    print(f"lock_us = {(locked_at - t_release) * 1e6:.4f}")
    print(f"phase_offset_ps = {offset * 1e12:.2f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"step_err_pct = {step_err:.3f}")
    print(f"count_errors = {sum(c[0] for c in checks)}")
    print(f"sign_errors = {sum(c[1] for c in checks)}")
    print(f"power_mw = {checks[0][2] * 1e3:.4f}")
