#!/usr/bin/env python3
"""Model bench: block measurements at one corner, then the loop model"""
import argparse
import concurrent.futures
import copy
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# One thread for NumPy's linear algebra (set before NumPy loads): the bench shares its cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import numpy as np  # noqa: E402

from ring import (N_DIV, RING_CYCLES, TEMPS, T_FIRST, T_START, V_HIGH, V_LOW, V_MID, ring_point,  # noqa: E402
                  run_ring_points, used_bands)
from spice import BenchError, Corner, ngspice, spiceinit  # noqa: E402
import filter as loop_filter  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import settle as ring_settle  # noqa: E402
import tuning  # noqa: E402

ROOT = HERE.parent
BIAS_DECK = ROOT / "benches" / "bias.sp"
EDGE_CYCLES = 8                    # ring cycles a window-edge point runs after its start
# The bench's measurements are independent ngspice sessions. It runs one at a time while the
# machine is busy (the sign-off's main run fills every core), and up to four side by side on
# cores left idle (a fault's rerun, which the sign-off gives two cores for two points at once,
# and the main run's last minutes).
SESSIONS = 4


def sessions_now():
    """Sessions to run side by side: one, and one more for each core idle over the last
    minute's load average, at most SESSIONS."""
    cores = len(os.sched_getaffinity(0))
    idle = cores - os.getloadavg()[0]
    return max(1, min(SESSIONS, 1 + int(idle)))


def at_temperature(corner, temp):
    """The corner at another temperature: a copy of its header with that .temp line."""
    if temp == corner.temp:
        return corner
    other = copy.copy(corner)
    text = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", corner.header.read_text())
    other.header = corner.work / f"header_{temp:g}.spice"
    other.header.write_text(text)
    other.temp = temp
    return other


def measure_bands(corner, pool, parts):
    """Every band's frequency (Hz) at the window's edges and VMID: [[f(0.40), f(0.70), f(1.00)]].
    Each pass runs as `parts` sessions side by side, each with its share of the bands."""
    v, temp = corner.vdd, corner.temp
    shares = [range(16)[k::parts] for k in range(parts)]
    mid = [pool.submit(run_ring_points, corner, [ring_point(b, V_MID, temp, v, RING_CYCLES / (T_FIRST - T_START))
                                                 for b in share], f"bands_mid{k}") for k, share in enumerate(shares)]
    f_mid = dict((p["band"], p["f"]) for future in mid for p in future.result())
    edges = [pool.submit(run_ring_points, corner, [ring_point(b, V_LOW, temp, v, 0.7 * f_mid[b], EDGE_CYCLES) for b in share]
                         + [ring_point(b, V_HIGH, temp, v, f_mid[b], EDGE_CYCLES) for b in share], f"bands_edges{k}")
             for k, share in enumerate(shares)]
    f = {(p["band"], p["vctrl"]): p["f"] for future in edges for p in future.result()}
    return [[f[(b, V_LOW)], f_mid[b], f[(b, V_HIGH)]] for b in range(16)]


def measure_bias(corner):
    """IBVCO's settling after PDB (s) and VMID (V), from the bias bench's own deck."""
    body = BIAS_DECK.read_text().split("\n", 1)[1]
    deck = f"* sicring bias start-up (benches/bias.sp), corner {corner.name}\n{corner.includes()}\n{body}"
    text = ngspice(corner.work, "bias", deck)
    found = dict(re.findall(r"(?m)^(settle_us|vmid_v)\s*=\s*(\S+)", text))
    try:
        settle, vmid = float(found["settle_us"]) * 1e-6, float(found["vmid_v"])
    except (KeyError, ValueError):
        raise BenchError(f"the bias run printed {sorted(found)}, not settle_us and vmid_v") from None
    if not (0 < settle < 4e-6 and 0.3 < vmid < corner.vdd):
        raise BenchError(f"the bias run gave settle {settle * 1e6:.3f} us, VMID {vmid:.4f} V")
    return settle, vmid


def table_codes():
    """The pump-code table the logic carries, {band: code}, or None before one is made."""
    from model import pumptable
    try:
        return pumptable.read_table()
    except FileNotFoundError:
        return None


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"
    except OSError:
        return "unknown"


def describe_branch(branch):
    """A control branch in words: its second-order section, if any, and its poles."""
    text = " and ".join(f"{t * 1e9:.1f}" for t in branch["tau_s"]) + " ns"
    if branch.get("resonance"):
        f_hz, zeta = branch["resonance"]
        text = f"a {f_hz / 1e6:.0f} MHz section of damping {zeta:.2f}, then " + text
    return text


def report_settling(found, log=print):
    """The settle row: the ring's frequency error when a count window opens, after the search's
    largest band switches and after PDB, in % of a count; and the lines at the first window."""
    start = found["start"]
    for r in found["switches"] + [start]:
        log(f"* settling, band {r['before']} to {r['after']}" + (" after PDB" if r is start else "")
            + f": {r['f_open'] / 1e6:.2f} MHz when the window opens against {r['f_settled'] / 1e6:.2f} MHz "
            f"settled, {r['pct']:+.1f} % of a count")
    for name, (at_op, at_open, at_end) in start["lines"].items():
        log(f"* after PDB, {name}: {at_op:.4f} V at the operating point, {at_open:.4f} V when the first window "
            f"opens, {at_end:.4f} V at the run's end")
    log(f"settle_pct = {found['settle_pct']:.2f}")


def measure_one(corner, with_noise=True, log=print, all_codes=False):
    spiceinit(corner.work)             # before the sessions start side by side
    sessions = sessions_now()
    log(f"* {sessions} ngspice sessions side by side (load {os.getloadavg()[0]:.1f} "
        f"on {len(os.sched_getaffinity(0))} cores)")
    with concurrent.futures.ThreadPoolExecutor(sessions) as pool:
        return measure_sessions(corner, pool, sessions, with_noise, log, all_codes)


def measure_sessions(corner, pool, sessions, with_noise, log, all_codes=False):
    start = time.time()

    def done(what):
        log(f"* {what}: {time.time() - start:.0f} s")

    bands = measure_bands(corner, pool, sessions)
    f_mid_mhz = [row[1] / 1e6 for row in bands]
    used = used_bands(f_mid_mhz)
    done(f"ring bands ({len(used)} in use: {used})")
    if not used:
        raise BenchError("no band serves any target of 0.8 to 1.0 GHz")
    middle = used[len(used) // 2]
    # Side by side from here: the ring's noise at the ends of the bands in use (the longest
    # runs, started first), the control step, the bias start-up, the pulsed pump, the filter.
    noise_bands = sorted({min(used), max(used)}) if with_noise else []
    ring_noise = {b: pool.submit(noise.measure_band_noise, corner, b, V_MID, bands[b][1], f"noise{b}", log=log)
                  for b in noise_bands}
    table = table_codes()
    codes_used = sorted({table[b] for b in used}) if table else None
    ports, count = pump.pump_codes(corner)
    if codes_used and max(codes_used) >= 2 ** count:
        codes_used = None
    step = pool.submit(tuning.measure_tuning, corner, middle, V_MID, bands[middle][1])
    # the settle row and the model's start and switch curves; the loop and the pump table read
    # neither
    settling = ring_settle.start_settling(corner, pool.submit) if with_noise else None
    bias = pool.submit(measure_bias, corner)
    # the loop uses only the table's codes; the table itself is made from every code
    pulsed = pool.submit(pump.measure_pump, corner, codes_edges=codes_used,
                         codes_mid=None if all_codes else codes_used)
    fitted = pool.submit(loop_filter.measure_filter, corner)
    control = step.result()
    done(f"control step at band {middle}: {100 * control['direct']:.0f} % direct, "
         + ", ".join(f"{100 * b['share']:.0f} % through " + describe_branch(b) for b in control["branches"])
         + f" (fit within {100 * control['fit_error']:.2f} % of the step)")
    settle, vmid = bias.result()
    done("bias start-up")
    pump_section, reset, pfd_slews, spread = pulsed.result()
    done("pump pulsed through the PFD")
    values, fit_error = fitted.result()
    done("loop filter")
    vco = {"vctrl_v": [V_LOW, V_MID, V_HIGH], "f_hz": bands}
    if settling is not None:
        found = ring_settle.finish_settling(settling)
        done("ring settling: " + ", ".join(f"band {r['before']} to {r['after']} {r['pct']:+.1f} %" for r in found["switches"])
             + f" of a count when the window opens, {found['start']['pct']:+.1f} % after PDB")
        report_settling(found, log)
        vco.update(settle=found["settle_curve"], start=found["start_curve"])
    params = dict(corner=corner.name, temp_c=corner.temp, vdd_v=corner.vdd, n_div=N_DIV, vmid_v=vmid,
                  window_v=[V_LOW, V_HIGH], vco=vco, tuning=control,
                  pump=pump_section, filter=dict(values, fit_error=fit_error), pfd={"reset_s": reset},
                  bias={"settle_s": settle},
                  spread={"up_down_pct": 100 * max(s["mismatch"] for s in spread),
                          "nominal_pct": 100 * max(s["nominal"] for s in spread), "points": spread})
    runs = ["ring bands at 0.40, 0.70 and 1.00 V (the ring bench's deck)",
            "ring frequency after a VCTRL step at VMID, fitted as a direct share, a fast branch and a slow one", "bias start-up (benches/bias.sp)",
            "pump pulsed through the PFD and kit clock buffers", "loop filter AC fit with its loads"]
    if settling is not None:
        runs.append("ring settling on the HOLD path after the band switches 8 to 4 and 8 to 12 from the operating point, "
                    "and after PDB with the switch from band 0 to 8, each with a fitted tail")
    if with_noise:
        section = {"note": "estimates from simulated sensitivities and device noise: ngspice has no periodic "
                           "noise analysis and its devices are silent in transient",
                   "bands": {}}
        # A noise run that fails its own checks leaves the noise section out: jitter and phase
        # noise are then not printed, and the loop's other figures are still judged.
        try:
            codes = sorted(int(c) for c in pump_section)
            pump_noise = pool.submit(pump.measure_pump_noise, corner, codes)
            pfd_jitter = pool.submit(pump.measure_pfd_jitter, corner, pfd_slews)
            for b in noise_bands:
                section["bands"][str(b)] = ring_noise[b].result()
                done(f"ring noise at band {b}")
            f, pump_s = pump_noise.result()
            section["f_hz"] = f.tolist()
            section["pump_s_i"] = {str(c): s.tolist() for c, s in pump_s.items()}
            section["pfd_jitter_s"] = pfd_jitter.result()
            section["div_jitter_s"] = max(v["div_jitter_s"] for v in section["bands"].values())
            params["noise"] = section
            done("pump and PFD noise")
            runs += ["ring ISF kicks read against an unkicked twin, DC current check of the ISF means, control-line and tail steps, "
                     "frozen-cycle .noise of the ring and of its control lines", "pump .noise with UP and DN on",
                     "PFD and divider switching nodes' .noise"]
        except BenchError as error:
            params["noise_failed"] = str(error)
            log(f"* noise not measured: {error}")
    params["source"] = {"corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd,
                        "bench": "benches/model_bench.py", "commit": commit(), "runs": runs}
    return params


def measure(corner, temps=None, noise=True, log=print, all_codes=False):
    """The parameter file's dictionary at the corner's own temperature, or with `temps` a list
    of them, one a temperature. `noise` adds the noise section (a few minutes more);
    `all_codes` measures the pump at every code and not only at the table's."""
    if temps is None:
        return measure_one(corner, noise, log, all_codes)
    return [measure_one(at_temperature(corner, t), noise, log, all_codes) for t in temps]


def bench_model(corner):
    """The model bench at one corner and temperature: measure, write model_params.json, print
    the figures and write the phase-noise plot in the work folder."""
    from model import report
    from model.jitter import JitterError
    from model.params import ParamError
    start = time.time()
    # The noise runs and the ring's settling feed jitter and lock, whose rows hold at the
    # temperature ends; a point between them (tt's own, 27 C) is read for its bandwidth alone.
    ends = corner.temp in TEMPS
    if not ends:
        print(f"* at {corner.temp:g} C no row reads jitter or lock: the noise runs and the ring's settling are left out")
    params = measure(corner, noise=ends)
    if not ends:
        params["noise_left_out"] = f"no row reads jitter or lock at {corner.temp:g} C"
    path = corner.work / "model_params.json"
    path.write_text(json.dumps(params, indent=1))
    print(f"* wrote {path}")
    try:
        report.run(params, corner.work, print)
    except (report.ModelError, ParamError, JitterError, ValueError) as error:
        raise BenchError(f"the model: {error}") from None
    print(f"* model bench wall time: {time.time() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="leaf blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="a name for hand runs")
    parser.add_argument("--no-noise", action="store_true", help="leave the noise section out (parameter files for the pump table)")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args)
        if args.no_noise:
            params = measure(corner, noise=False, all_codes=True)
            (corner.work / "model_params.json").write_text(json.dumps(params, indent=1))
            print(f"wrote {corner.work / 'model_params.json'}")
        else:
            bench_model(corner)
    except BenchError as error:
        print(f"bench model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
