"""Transistor loop bench"""
import json
import math

import numpy as np

import model_bench
from model import pumptable, search, step
from model.params import ParamError, parse
from ring import N_DIV
from spice import BenchError, OPTIONS, Session, patient, bits, crossings, kit_cell, time_average

F_REF = 62.5e6                          # the loop runs at 62.5 MHz, 1.0 GHz out
PERIOD = 1 / F_REF
# 40 steps a ring cycle and reltol 2e-3 run the loop 1.6 times faster than 50 steps and
# 1e-3; the held ring's frequency moved 0.09 % between the two at tt (decks not kept).
STEP = 25e-12
# The loop solves one operating point in a session that has no second try, so it takes the
# second try's iterations a step from the start (benches/spice.py).
LOOP_OPTIONS = patient(OPTIONS) + " reltol=2e-3"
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


def loop_deck(corner, band, code, t_ref, t_release, code_bits):
    """The whole transistor loop. REF runs from the start through a kit clock buffer; HOLD
    ties VCTRL to VMID until t_release (None: never released)."""
    v = corner.vdd
    hold = (f"PWL(0 {v} {t_release:.6e} {v} {t_release + REF_EDGE:.6e} 0)" if t_release is not None
            else f"{v}")
    lines = [f"* sicring transistor loop, corner {corner.name}", corner.includes(parent=True),
             kit_cell("sky130_fd_sc_hd__clkbuf_2"), LOOP_OPTIONS,
             f"vdd VDD 0 {v}",
             f"vrefsrc REFS 0 PULSE(0 {v} {t_ref:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})",
             "xrefbuf REFS 0 0 VDD VDD REF sky130_fd_sc_hd__clkbuf_2",
             f"vpdb PDB 0 {v}", f"vrst DIV_RSTB 0 {v}", f"vhold HOLD 0 {hold}"]
    lines += [f"vb{i} B{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(band))]
    lines += [f"vp{i} P{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(code, code_bits))]
    pumps = " ".join(f"P{i}" for i in range(code_bits))
    lines += [f"xtop VDD 0 REF PDB DIV_RSTB HOLD B0 B1 B2 B3 {pumps} CLKP CLKN DIV VCTRL sicring",
              "* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* a start kick: the operating point is the ring's balanced state",
              "ikick xtop.rp 0 PULSE(0 100u 0.2n 50p 50p 0.3n 1)",
              ".save v(ref) v(div) v(vctrl) i(vdd)",
              ".end"]
    return "\n".join(lines) + "\n"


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


def rising(session, node, level):
    t = session.vector("time")
    return crossings(t, session.vector(node), level)


def bench_loop(corner):
    """Lock from the band the search picks, VCTRL at VMID and an eighth-period phase error,
    until the loop's own phase error has settled; then the model on the same start."""
    v = corner.vdd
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

    # alignment: where DIV's edges fall with HOLD high (REF does not move them)
    align = Session(corner.work, "align")
    (corner.work / "align.sp").write_text(loop_deck(corner, band, code, 2e-9, None, code_bits))
    align.command(f"source {corner.work / 'align.sp'}")
    align.command(f"tran {STEP:.3e} {T_RELEASE_AFTER + 2 * PERIOD:.6e} 0 {STEP:.3e}")
    d = rising(align, "div", v / 2)
    r = rising(align, "ref", v / 2)
    late = d[d > T_RELEASE_AFTER]
    if not len(late) or not len(r):
        raise BenchError("no divided or reference edge in the alignment run")
    lag = r[0] - 2e-9                              # source to buffered REF
    first_div = late[0]
    t_ref_edge = first_div - PERIOD / 8             # buffered REF leads DIV by an eighth
    t_src = t_ref_edge - lag
    t_src -= PERIOD * math.floor((t_src - 2e-9) / PERIOD)
    # HOLD clears the PFD, so it falls after REF's falling edge, as the logic's output does: the
    # aligned REF edge and its DIV edge are then the first pair the PFD sees.
    t_release = t_ref_edge - PERIOD / 2 + HOLD_DELAY
    held = d[(d > 40e-9) & (d < t_release)]
    if len(held) < 3:
        raise BenchError("too few divided edges while HOLD is high to read the start frequency")
    f_start = N_DIV * (len(held) - 1) / (held[-1] - held[0])
    print(f"* band {band}, pump code {code}; DIV {f_start / N_DIV / 1e6:.4f} MHz while held "
          f"({100 * (f_start / target - 1):+.3f} % from the target); release at {t_release * 1e9:.2f} ns")

    # the loop, checked every CHECK_EVERY after release
    run = Session(corner.work, "loop")
    (corner.work / "loop.sp").write_text(loop_deck(corner, band, code, t_src, t_release, code_bits))
    run.command(f"source {corner.work / 'loop.sp'}")
    t_check = t_release + CHECK_EVERY
    run.command(f"stop when time > {t_check:.6e}")
    run.command(f"tran {STEP:.3e} {t_release + CAP + 1e-9:.6e} 0 {STEP:.3e}")
    done = False
    while True:
        t = run.vector("time")
        vctrl = run.vector("vctrl")
        ref = crossings(t, run.vector("ref"), v / 2)
        div = crossings(t, run.vector("div"), v / 2)
        ref_after = ref[(ref >= t_release) & (ref <= div[-1])]
        errors = pair_edges(ref_after, div)
        done, rate, drift = settled(t, vctrl, ref_after, errors, t_release, t[-1])
        print(f"* {1e6 * (t[-1] - t_release):.2f} us after release: VCTRL {vctrl[-1]:.4f} V"
              + (f", slope {rate * 1e-3:+.2f} mV/us" if rate is not None else "")
              + (f", phase mean moving {drift * 1e6:+.1f} ps/us" if drift is not None else ""), flush=True)
        if done or t[-1] >= t_release + CAP:
            break
        t_check += CHECK_EVERY
        run.command("delete all")
        run.command(f"stop when time > {t_check:.6e}")
        run.command("resume")

    np.savetxt(corner.work / "phase.csv", np.column_stack([ref_after, errors]), delimiter=",",
               header="ref_edge_s,div_minus_ref_s", comments="")
    keep = np.linspace(0, t[-1], 4000)
    np.savetxt(corner.work / "vctrl.csv", np.column_stack([keep, np.interp(keep, t, vctrl)]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    if not done:
        raise BenchError(f"the loop had not settled {CAP * 1e6:.1f} us after release (band {band}, pump code "
                         f"{code}); see {corner.work / 'phase.csv'}")

    locked_at, offset = lock_time(ref_after, errors, PERIOD)
    if locked_at is None:
        raise BenchError("the loop's phase error never stayed near its settled value")
    t0, t1 = ref_after[-MEAN_CYCLES], ref_after[-1]
    power = v * -time_average(t, run.vector("vdd#branch"), t0, t1)
    vctrl_locked = time_average(t, vctrl, t0, t1)
    after = t >= t_release
    kvco = params.kvco(band, vctrl_locked)
    spur, ripple = spur_dbc(t, vctrl, t0, t1, F_REF, kvco)
    slipped = slips(ref, div, t_release)

    # the model from the same start: the transistor run's own frequency and phase at the close
    try:
        model_errors = step.model_trajectory(params, band, code, F_REF, f_start / N_DIV, ref_after, lag=errors[0])
        step_err = step.step_err_pct(model_errors, errors)
    except (ValueError, ParamError) as error:
        raise BenchError(f"the step comparison: {error}") from None
    np.savetxt(corner.work / "phase.csv", np.column_stack([ref_after, errors, model_errors]), delimiter=",",
               header="ref_edge_s,div_minus_ref_s,model_s", comments="")

    f3 = [float(params.f_vco(band, x)) / 1e6 for x in params.vco_vctrl_v]
    print(f"* band {band}: f at 0.40/0.70/1.00 V = " + "/".join(f"{f:.1f}" for f in f3) + " MHz")
    print(f"* VCTRL after release: {vctrl[after].min():.4f} to {vctrl[after].max():.4f} V; locked "
          f"{vctrl_locked:.4f} V; ripple {ripple * 1e3:.3f} mV at 62.5 MHz")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"start_offset_pct = {100 * (f_start / target - 1):.4f}")
    print(f"start_phase_ps = {errors[0] * 1e12:.1f}")
    print(f"vctrl_locked_v = {vctrl_locked:.4f}")
    print(f"vctrl_min_v = {vctrl[after].min():.4f}")
    print(f"vctrl_max_v = {vctrl[after].max():.4f}")
    print(f"vctrl_slope_mv_us = {abs(rate) * 1e-3:.4f}")
    print(f"slips = {slipped}")
    print(f"settled_us = {(t[-1] - t_release) * 1e6:.3f}")
    print(f"lock_us = {(locked_at - t_release) * 1e6:.4f}")
    print(f"phase_offset_ps = {offset * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"step_err_pct = {step_err:.3f}")
