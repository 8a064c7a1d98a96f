#!/usr/bin/env python3
"""Sweeps outside the sign-off"""
import argparse
import concurrent.futures
import copy
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import corners  # noqa: E402
from model import report, search, usage  # noqa: E402
from model.jitter import JitterError  # noqa: E402
from model.params import SECTIONS, ParamError, parse  # noqa: E402
from model.pumptable import read_table  # noqa: E402

# The crossings that the specification's ranges allow and its corners leave out
CROSSINGS = {
    "ss_cold": dict(process="ss", temp=-40, vdd=1.71, res="high", cap="high",
                    about="slow and cold, low supply"),
    "ff_hot_low": dict(process="ff", temp=125, vdd=1.71, res="low", cap="low",
                       about="fast and hot at low supply"),
    "ss_rc_low": dict(process="ss", temp=125, vdd=1.71, res="low", cap="low",
                      about="slow transistors, resistors and capacitors low"),
    "ff_rc_high": dict(process="ff", temp=-40, vdd=1.89, res="high", cap="high",
                       about="fast transistors, resistors and capacitors high"),
}

# Each block's shortest bench, and the figures it is judged by
BENCHES = {
    "bias": dict(blocks="bias, vcobias, cp, lf", how="deck benches/bias.sp", rows=["bias_settle", "vmid", "vmid_start"]),
    "ring": dict(blocks="vco, div16", how="benches/run.py ring",
                 rows=["range_low", "range_high", "band_overlap", "search_reach", "divider_follows"]),
    "pump": dict(blocks="cp, pfd, lf", how="benches/model_bench.py --no-noise", rows=[]),
}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# an absolute path, not a ratio such as 1.71/1.89
PATH = re.compile(r"(?<![\w.])/(?:[\w.+-]+/)+([\w.+-]+)")

LIMITS = ROOT / "signoff" / "sicring.limits.toml"
EXTRACTED_VCO = ROOT / "build" / "vco" / "vco_joined.spice"
# 5 MHz steps, so that every target of the sign-off's lock row is among them
LOCK_TARGETS = np.linspace(800e6, 1000e6, 41)
POWER_TARGETS = (800e6, 850e6, 900e6, 950e6, 1000e6)
POWER_POINT = "tt"
MODEL_ERRORS = (report.ModelError, ParamError, JitterError, ValueError)


class SweepError(Exception):
    """A sweep's input is missing or garbled, or one of its runs failed."""


def say(text):
    print(text, flush=True)


def limits():
    """Rows of the locked limits and the project's own, by name: (bench.figure, min, max)."""
    rows = {}
    for path in (LIMITS, ROOT / "signoff" / "sicring.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    return rows


def bare(text):
    """The text with every absolute path cut to its last name: the report is committed."""
    return PATH.sub(r"\1", text)


# --------------------------------------------------------------------------- points and runs

def point_name(corner, temp):
    """A point as the sign-off names its run folders (tt_temp_-40)."""
    return f"{corner}_temp_{temp:g}"


def model_points(path=LIMITS):
    """The sign-off's model points: each corner at the temperatures of the model's jitter row,
    {name: settings}, plus the typical corner's own point under its own name."""
    data = tomllib.loads(Path(path).read_text())
    rows = [row for row in data.get("spec", []) if row.get("figure") == "model.jitter_ps"]
    if not rows or "temp" not in rows[0].get("at", {}):
        raise SweepError("the locked limits name no temperatures for the model's jitter row")
    points = {}
    for corner in data.get("corner", []):
        settings = dict(process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                        res=corner.get("res", "typical"), cap=corner.get("cap", "typical"))
        for temp in rows[0]["at"]["temp"]:
            points[point_name(corner["name"], temp)] = dict(settings, temp=float(temp))
        if corner["name"] == POWER_POINT:
            points[POWER_POINT] = settings
    if POWER_POINT not in points:
        raise SweepError(f"the locked limits have no corner {POWER_POINT}")
    return points


def make_corner(work, point, settings, vco=EXTRACTED_VCO):
    """A bench corner in its own work folder: the sign-off's header for the point and the
    leaf blocks with the drawn VCO's extraction."""
    import spice
    work.mkdir(parents=True, exist_ok=True)
    header = corners.header(work / "header.spice", settings["process"], settings["temp"], settings["vdd"],
                            settings["res"], settings["cap"])
    netlist = corners.netlist(work / "netlist.spice", vco=vco)
    return spice.Corner(SimpleNamespace(header=str(header), netlist=str(netlist), dir=str(work),
                                        corner=settings["process"]))


class Budget:
    """At most `cores` ngspice runs or model sweeps at once, over every section."""

    def __init__(self, cores):
        self.slots = threading.Semaphore(max(1, cores))
        self.lock = threading.Lock()
        self.spans = {}

    def run(self, section, count, function, *args):
        """function(*args) with `count` slots held; (value, error), a crash kept as its error.
        The section's span of wall time is kept."""
        for _ in range(count):
            self.slots.acquire()
        start = time.time()
        try:
            return function(*args), None
        except Exception as error:  # noqa: BLE001
            return None, plain_error(error)
        finally:
            with self.lock:
                first, last = self.spans.get(section, (start, start))
                self.spans[section] = (min(first, start), max(last, time.time()))
            for _ in range(count):
                self.slots.release()


def plain_error(error):
    """An exception as the report prints it: its own words for an expected failure, and its
    kind as well for a crash."""
    expected = (SweepError,) + MODEL_ERRORS
    try:
        import spice
        expected += (spice.BenchError,)
    except ImportError:
        pass
    text = str(error) if isinstance(error, expected) else f"crashed: {error!r}"
    return bare(text)[:300]


# --------------------------------------------------------------------------- parameter files

def find_params(folder, point, benches):
    """The parameter file of one point in an earlier sign-off run's folder: the one file
    <bench>/<point>/model_params.json for the first of `benches` that has one, or the only
    <point>/model_params.json there is."""
    found = sorted(Path(folder).glob(f"**/{point}/model_params.json"))
    if not found:
        raise SweepError(f"the run holds no {point}/model_params.json")
    for bench in benches:
        picked = [path for path in found if path.parent.parent.name == bench]
        if len(picked) > 1:
            raise SweepError(f"the run holds {len(picked)} files {bench}/{point}/model_params.json")
        if picked:
            return picked[0]
    if len(found) == 1:
        return found[0]
    raise SweepError(f"the run holds {len(found)} files {point}/model_params.json and none from the "
                     + " or ".join(benches) + " bench")


def read_params(path, settings, need=SECTIONS, where=None):
    """A parameter file for one point: (its dictionary, Params). It must hold the sections in
    `need` and be of the point's corner, temperature and supply."""
    where = where or Path(path).name
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SweepError(f"{where}: no such file") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{where}: not JSON ({error})") from None
    if "noise" in need and isinstance(data, dict):
        for mark in ("noise_failed", "noise_left_out"):
            if mark in data:
                raise SweepError(f"{where}: no noise section ({data[mark]})")
    try:
        params = parse(data, where, need)
    except ParamError as error:
        raise SweepError(str(error)) from None
    expected = (settings["process"], float(settings["temp"]), float(settings["vdd"]))
    found = (params.corner, params.temp_c, params.vdd_v)
    if found != expected:
        raise SweepError(f"{where}: made at {found[0]}, {found[1]:g} C, {found[2]:g} V, not "
                         f"{expected[0]}, {expected[1]:g} C, {expected[2]:g} V")
    return data, params


def commit_of(data):
    return (data.get("source") or {}).get("commit") or "unknown"


def run_model_bench(work, point, settings):
    """The model bench at one point, as the sign-off runs it; its parameter file."""
    corner = make_corner(work, point, settings)
    command = [sys.executable, str(HERE / "model_bench.py"), "--header", str(corner.header),
               "--netlist", str(corner.netlist), "--dir", str(work), "--corner", settings["process"]]
    say(f"* model bench at {point}: started")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / "sweep.log").write_text(done.stdout + done.stderr)
    say(f"* model bench at {point}: exit {done.returncode}")
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise SweepError(f"the model bench exited {done.returncode}: {last[0]}")
    return work / "model_params.json"


def measure_loop_params(work, point, settings):
    """The block measurements of the loop bench at one point, without the noise runs; its
    parameter file."""
    import model_bench
    corner = make_corner(work, point, settings)
    say(f"* block measurements at {point}: started")
    with open(work / "sweep.log", "w") as log:
        data = model_bench.measure(corner, noise=False, log=lambda text: print(text, file=log, flush=True))
    path = work / "model_params.json"
    path.write_text(json.dumps(data, indent=1))
    say(f"* block measurements at {point}: done")
    return path


def params_source(params_from, work, point, settings, benches, need):
    """(dictionary, Params, where from) for one point: from an earlier run's folder, or from
    the sweep's own run of the bench."""
    if params_from:
        path = find_params(params_from, point, benches)
        data, params = read_params(path, settings, need, f"{path.parent.parent.name}/{point}/model_params.json")
        return data, params, f"the {path.parent.parent.name} bench of the sign-off run of {commit_of(data)}"
    if "noise" in need:
        path = run_model_bench(work, point, settings)
        label = "this sweep's run of the model bench"
    else:
        path = measure_loop_params(work, point, settings)
        label = "this sweep's block measurements, as the loop bench makes them"
    data, params = read_params(path, settings, need, f"{point}/model_params.json")
    return data, params, f"{label} at {commit_of(data)}"


# --------------------------------------------------------------------------- pump at every code

def measure_pump_codes(corner):
    """The pump pulsed through the PFD at VMID and its .noise with UP and DN on, at every code
    the pump takes, with the model bench's own decks."""
    import pump
    _, count = pump.pump_codes(corner)
    codes = list(range(2 ** count))
    section, reset, _, _ = pump.measure_pump(corner, codes_edges=[], codes_mid=codes, tag="pump_codes")
    f, spectra = pump.measure_pump_noise(corner, codes, tag="pump_codes_noise")
    measured = {"codes": codes, "pump": section, "pfd_reset_s": reset, "f_hz": [float(x) for x in f],
                "pump_s_i": {str(c): [float(x) for x in s] for c, s in spectra.items()}}
    (corner.work / "pump_codes.json").write_text(json.dumps(measured, indent=1))
    return measured


def with_pump_codes(data, measured):
    """A copy of a parameter dictionary with the pump's currents and noise at every code taken
    from the sweep's own pump runs."""
    codes = measured.get("codes")
    if not codes or sorted(map(int, measured.get("pump", {}))) != sorted(codes) \
            or sorted(map(int, measured.get("pump_s_i", {}))) != sorted(codes):
        raise SweepError("the pump runs did not give a current and a noise spectrum at every code")
    noise = data.get("noise")
    if not isinstance(noise, dict) or "f_hz" not in noise:
        raise SweepError("the parameter file has no noise section to take the pump's noise into")
    f_run, f_own = np.asarray(noise["f_hz"], float), np.asarray(measured["f_hz"], float)
    if f_run.shape != f_own.shape or not np.allclose(f_run, f_own, rtol=1e-9):
        raise SweepError("the pump's noise was run at other frequencies than the parameter file's")
    merged = copy.deepcopy(data)
    merged["pump"] = copy.deepcopy(measured["pump"])
    merged["noise"]["pump_s_i"] = copy.deepcopy(measured["pump_s_i"])
    return merged


# --------------------------------------------------------------------------- model sweeps

def lock_sweep(params, table, targets=LOCK_TARGETS):
    """Lock from reset release at each target, the slowest of the model's starting phases:
    [{target, f_ref, bands, lock_s or error}]."""
    _, runs = search.worst_lock(params, table, params.bias_settle_s, targets)
    rows = []
    for target in targets:
        mine = [r for r in runs if r["target"] == target]
        failed = [r for r in mine if r["lock_s"] is None]
        row = dict(target=float(target), f_ref=float(target) / params.n_div, bands=sorted({r["band"] for r in mine}),
                   phases=len(mine))
        if not mine:
            row["error"] = "the model made no run"
        elif failed:
            first = failed[0]
            row["error"] = (f"no lock at {len(failed)} of {len(mine)} phases (LOCKED "
                            f"{'rose' if first['locked'] else 'never rose'}, phase "
                            f"{'settled' if first['settled'] else 'never settled'})")
        else:
            row["lock_s"] = max(r["lock_s"] for r in mine)
        rows.append(row)
    return rows


def jitter_sweep(params, table, codes):
    """Bandwidth, peaking and jitter with every band in use on one pump code, for each code,
    from the model's own figures: [{code, icp, bw_min, bw_max, peaking, pm, jitter, band,
    target, pump_share, in_table} or {code, error}]."""
    used = usage.bands_in_use(params)
    noise = report.Noise(params)
    in_table = {table[band] for band in used}
    rows = []
    for code in codes:
        row = dict(code=code, in_table=code in in_table)
        try:
            uniform = {band: code for band in range(16)}
            problems = []
            loops = report.loop_figures(params, uniform, used, problems)
            if problems:
                raise report.ModelError("; ".join(problems))
            jitters = report.jitter_figures(params, uniform, used, noise)
            if not loops or not jitters:
                raise report.ModelError("no band in use has a loop to judge")
            worst = max(jitters, key=lambda r: r["total"])
            row.update(icp=sum(params.icp(code)) / 2, bw_min=min(r["bw"] for r in loops),
                       bw_max=max(r["bw"] for r in loops), peaking=max(r["peaking"] for r in loops),
                       pm=min(r["pm"] for r in loops), jitter=worst["total"], band=worst["band"],
                       target=worst["target"], pump_share=worst["share"]["pump"])
        except MODEL_ERRORS as error:
            row["error"] = bare(str(error))
        rows.append(row)
    return rows


def table_jitter(params, table):
    """The jitter that the sign-off prints (jitter_ps) from the parameter file as it is: the
    check that the sweep's own pump runs reproduce it at the table's code."""
    used = usage.bands_in_use(params)
    return max(r["total"] for r in report.jitter_figures(params, table, used, report.Noise(params)))


# --------------------------------------------------------------------------- power at tt

def power_target(corner, params, table, target):
    """The whole loop on transistors, started in lock at one target as the loop bench's lock
    run does: the band the search picks at VMID, VCTRL where the model puts that band on the
    target, the reference at target / N. {band, code, vctrl_v, at_edge, power_w,
    count_errors, sign_errors}."""
    import loop
    f_ref = target / params.n_div
    period = 1 / f_ref
    f_mid = [float(params.f_vco(band, params.vmid_v)) for band in range(16)]
    band = search.band_search(f_mid, f_ref, params.n_div)[0]
    code = table[band]
    vctrl = usage.lock_vctrl(params, band, target)
    at_edge = vctrl <= params.vco_vctrl_v[0] or vctrl >= params.vco_vctrl_v[-1]
    code_bits = corner.pump_bits()
    say(f"* power at {target / 1e6:.0f} MHz: band {band}, code {code}, VCTRL {vctrl:.4f} V")
    reference = loop.lock_reference(corner, code, vctrl)
    t_first = loop.first_div_edge(corner, band, code, code_bits, vctrl, reference, period)
    count_errors, sign_errors, power = loop.lock_cycles(corner, band, code, code_bits, vctrl, period / 16, t_first,
                                                        reference, period)
    say(f"* power at {target / 1e6:.0f} MHz: {power * 1e3:.3f} mW")
    return dict(target=target, f_ref=f_ref, band=band, code=code, vctrl_v=vctrl, at_edge=at_edge,
                power_w=power, count_errors=count_errors, sign_errors=sign_errors)


def power_failures(row):
    """Why a power run's figure is not the power in lock, or None."""
    if row.get("error"):
        return row["error"]
    why = []
    if row["at_edge"]:
        why.append("VCTRL at the window's edge, so the band does not reach the target")
    if row["count_errors"]:
        why.append(f"{row['count_errors']} DIV edges off against REF")
    if row["sign_errors"]:
        why.append("the phase error did not shrink")
    return "; ".join(why) or None


# --------------------------------------------------------------------------- crossings

def run_bench(name, crossing, work):
    """One bench at one crossing; returns (figures, error)."""
    point = CROSSINGS[crossing]
    work.mkdir(parents=True, exist_ok=True)
    header = corners.header(work / "header.spice", point["process"], point["temp"], point["vdd"],
                            point["res"], point["cap"])
    netlist = corners.netlist(work / "netlist.spice")
    if name == "bias":
        body = (ROOT / "benches" / "bias.sp").read_text().split("\n", 1)[1]
        deck = work / "bias.sp"
        deck.write_text(f"* bias start-up at {crossing}\n.include {header}\n.include {netlist}\n"
                        + body.replace("{vdd}", str(point["vdd"])))
        (work / ".spiceinit").write_text("\n".join(__import__("spice").INIT) + "\n")
        command = ["ngspice", "-b", deck.name]
    elif name == "ring":
        command = [sys.executable, str(HERE / "run.py"), "ring"]
    else:
        command = [sys.executable, str(HERE / "model_bench.py"), "--no-noise"]
    if name != "bias":
        command += ["--header", str(header), "--netlist", str(netlist), "--dir", str(work), "--corner", crossing]
    say(f"* {name} at {crossing}: started")
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no output"]
        return {}, f"exit {done.returncode}: {last[0][:160]}"
    figures = {k: float(v) for k, v in FIGURE.findall(done.stdout)}
    if name == "pump":
        data = json.loads((work / "model_params.json").read_text())
        figures = {"up_down_pct": data["spread"]["up_down_pct"], "off_nominal_pct": data["spread"]["nominal_pct"],
                   "pfd_reset_ps": data["pfd"]["reset_s"] * 1e12, "filter_fit_err_pct": data["filter"]["fit_error"] * 100,
                   "r1_kohm": data["filter"]["r1_ohm"] / 1e3, "c1_pf": data["filter"]["c1_f"] * 1e12}
    say(f"* {name} at {crossing}: done")
    return figures, None


def guarded(name, crossing, work):
    """run_bench, with a crash of the script itself kept as that run's failure."""
    try:
        return run_bench(name, crossing, work)
    except Exception as error:  # noqa: BLE001
        say(f"* {name} at {crossing}: crashed: {error!r}")
        return {}, f"crashed: {error!r}"[:200]


def judge(name, figures, rows):
    """(row, figure, limit text, met) for each row the bench feeds."""
    out = []
    for row in BENCHES[name]["rows"]:
        figure, low, high = rows[row]
        value = figures.get(figure.split(".", 1)[1])
        met = value is not None and (low is None or value >= low) and (high is None or value <= high)
        out.append((row, value, limit_text(low, high), met))
    return out


def limit_text(low, high):
    limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None)
    return ("at least " if high is None else "at most " if low is None else "") + limit


def start_drift(work, jobs, log=None):
    """The ring's start drift at tt, ss and ff (benches/start_drift.py); (text, error)."""
    if log:
        say("* start drift: the log of an earlier run")
        text = Path(log).read_text()
        if not re.search(r"^start drift (within|over) ", text, re.M):
            return text, "the earlier run's log ends without its verdict"
        return text, None
    script = HERE / "start_drift.py"
    if not script.exists():
        return None, "benches/start_drift.py is not there"
    say("* start drift at tt, ss and ff: started")
    done = subprocess.run([sys.executable, str(script), "--dir", str(work), "--jobs", str(jobs)],
                          capture_output=True, text=True)
    work.mkdir(parents=True, exist_ok=True)
    (work / "start_drift.log").write_text(done.stdout + done.stderr)
    say("* start drift: done")
    if done.returncode != 0:
        return done.stdout, f"exit {done.returncode}"
    return done.stdout, None


# --------------------------------------------------------------------------- the report

def commit():
    """HEAD, marked when tracked files other than the report differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    head = done.stdout.strip() or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout.splitlines()
    changed = [line for line in status if not line.endswith("doc/sweeps.md")]
    return head + (" with uncommitted changes" if changed else "")


def point_label(point):
    """tt_temp_-40 as 'tt, -40 C'."""
    found = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", point)
    return f"{found.group(1)}, {found.group(2)} C" if found else point


def runs_text(sources):
    """The runs that the parameter files came from, each once."""
    return "; ".join(sorted(set(sources.values()))) or "no run (every point failed)"


def minutes(span):
    return "not run" if span is None else f"{(span[1] - span[0]) / 60:.1f} min"


def lock_lines(lock, sources, rows):
    """The lock section: a table of target against point, and each point's slowest."""
    _, _, high = rows["lock"]
    points = list(lock)
    lines = ["| target (MHz) | reference (MHz) | " + " | ".join(point_label(p) for p in points) + " |",
             "|---|---|" + "---|" * len(points)]
    for k, target in enumerate(LOCK_TARGETS):
        cells = []
        for point in points:
            value, error = lock[point]
            if error:
                cells.append("failed")
            elif "error" in value[k]:
                cells.append(f"failed: {bare(value[k]['error'])}")
            else:
                cells.append(f"{value[k]['lock_s'] * 1e6:.2f}")
        lines.append(f"| {target / 1e6:.0f} | {target / 16e6:.4g} | " + " | ".join(cells) + " |")
    lines += ["", "| point | slowest lock (us) | at (MHz) | bands picked | result | parameters from |",
              "|---|---|---|---|---|---|"]
    for point in points:
        value, error = lock[point]
        source = sources.get(point, "")
        if error:
            lines.append(f"| {point_label(point)} | | | | failed: {bare(error)} | {source} |")
            continue
        failed = [r for r in value if "error" in r]
        bands = sorted({b for r in value for b in r["bands"]})
        band_text = f"{bands[0]} to {bands[-1]}" if bands else ""
        if failed:
            lines.append(f"| {point_label(point)} | | | {band_text} | failed at {len(failed)} of {len(value)} "
                         f"targets | {source} |")
            continue
        worst = max(value, key=lambda r: r["lock_s"])
        met = high is None or worst["lock_s"] * 1e6 <= high
        lines.append(f"| {point_label(point)} | {worst['lock_s'] * 1e6:.2f} | {worst['target'] / 1e6:.0f} | "
                     f"{band_text} | {'met' if met else 'missed'} ({limit_text(None, high)} us) | {source} |")
    return lines


def loop_rows_missed(row, rows):
    """The bandwidth and peaking rows that a code's loop misses, in words (empty if none)."""
    missed = []
    for name, value, scale, unit in (("bandwidth_min", row["bw_min"], 1e-6, "MHz"),
                                     ("bandwidth_max", row["bw_max"], 1e-6, "MHz"),
                                     ("peaking", row["peaking"], 1.0, "dB")):
        _, low, high = rows[name]
        figure = value * scale
        if (low is not None and figure < low) or (high is not None and figure > high):
            missed.append(f"{name} {figure:.2f} {unit}, {limit_text(low, high)}")
    return missed


def jitter_lines(jitter, sources, rows):
    """The jitter section: where each point's jitter is least, then one table a point."""
    lines = []
    summary = ["| point | least jitter (ps) | at code | least with the loop rows met (ps) | at code | "
               "the table's jitter, file alone (ps) | the table's jitter, with the sweep's pump runs (ps) |",
               "|---|---|---|---|---|---|---|"]
    for point, (value, error) in jitter.items():
        lines += [f"### {point_label(point)}", ""]
        if error:
            lines += [f"Failed: {bare(error)}.", ""]
            summary.append(f"| {point_label(point)} | failed | | | | | |")
            continue
        check = value["check"]
        lines += [f"Parameters from {sources.get(point, 'an unnamed run')}; the pump at every code from this "
                  "sweep's own pump runs.", "",
                  "| code | Icp (uA) | bandwidth (MHz) | peaking (dB) | phase margin (deg) | loop rows | "
                  "jitter (ps) | worst at | pump's share (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        for r in value["rows"]:
            mark = f"{r['code']} (table)" if r["in_table"] else f"{r['code']}"
            if "error" in r:
                lines.append(f"| {mark} | | | | | | failed: {bare(r['error'])} | | |")
                continue
            missed = loop_rows_missed(r, rows)
            lines.append(f"| {mark} | {r['icp'] * 1e6:.1f} | {r['bw_min'] / 1e6:.2f} to {r['bw_max'] / 1e6:.2f} | "
                         f"{r['peaking']:.2f} | {r['pm']:.1f} | {'missed: ' + '; '.join(missed) if missed else 'met'} | "
                         f"{r['jitter'] * 1e12:.2f} | band {r['band']}, {r['target'] / 1e6:.0f} MHz | "
                         f"{r['pump_share'] * 1e12:.2f} |")
        lines.append("")
        good = [r for r in value["rows"] if "error" not in r]
        within = [r for r in good if not loop_rows_missed(r, rows)]
        if good:
            least = min(good, key=lambda r: r["jitter"])
            best = min(within, key=lambda r: r["jitter"]) if within else None
            summary.append(f"| {point_label(point)} | {least['jitter'] * 1e12:.2f} | {least['code']} | "
                           + (f"{best['jitter'] * 1e12:.2f} | {best['code']} | " if best else "none | | ")
                           + f"{check['run'] * 1e12:.2f} | {check['own'] * 1e12:.2f} |")
        else:
            summary.append(f"| {point_label(point)} | failed at every code | | | | | |")
    return summary + [""] + lines


def power_lines(power, source, rows):
    _, _, high = rows["power"]
    lines = ["| target (MHz) | reference (MHz) | band | pump code | VCTRL (V) | power (mW) | DIV edges off | "
             "phase error shrank | result |", "|---|---|---|---|---|---|---|---|---|"]
    for target, (value, error) in power.items():
        if error:
            lines.append(f"| {target / 1e6:.0f} | {target / 16e6:.4g} | | | | | | | failed: {bare(error)} |")
            continue
        why = power_failures(value)
        power_mw = value["power_w"] * 1e3
        met = high is None or power_mw <= high
        result = f"failed: {bare(why)}" if why else f"{'met' if met else 'missed'} ({limit_text(None, high)} mW)"
        lines.append(f"| {target / 1e6:.0f} | {value['f_ref'] / 1e6:.4g} | {value['band']} | {value['code']} | "
                     f"{value['vctrl_v']:.4f} | {power_mw:.3f} | {value['count_errors']} | "
                     f"{'no' if value['sign_errors'] else 'yes'} | {result} |")
    return lines


def crossing_lines(results, rows):
    lines = ["| crossing | process | temperature | supply | resistors and capacitors |", "|---|---|---|---|---|"]
    lines += [f"| {name} ({p['about']}) | {p['process']} | {p['temp']} C | {p['vdd']} V | {p['res']} |"
              for name, p in CROSSINGS.items()]
    lines += ["", "| bench (blocks) | crossing | row or figure | figure | limit | result |", "|---|---|---|---|---|---|"]
    for (name, crossing), (figures, error) in results.items():
        label = f"{name} ({BENCHES[name]['blocks']})"
        if error:
            lines.append(f"| {label} | {crossing} | run | | | failed: {bare(error)} |")
            continue
        judged = judge(name, figures, rows)
        for row, value, limit, met in judged:
            shown = "not printed" if value is None else f"{value:.4g}"
            lines.append(f"| {label} | {crossing} | {row} | {shown} | {limit} | {'met' if met else 'missed'} |")
        if not judged:
            for key, value in figures.items():
                lines.append(f"| {label} | {crossing} | {key} | {value:.4g} | | printed |")
    return lines


def write_report(sweep, out):
    """doc/sweeps.md from one sweep: {crossings, drift, drift_from, lock, jitter, power,
    sources, power_source, spans, cores}."""
    rows = limits()
    spans = sweep.get("spans", {})
    lines = [f"<!-- generated by benches/sweeps.py (make sweeps) from commit {commit()} on "
             f"{datetime.date.today().isoformat()}; do not edit -->", "",
             "# Sweeps", "",
             "These are the long runs that `make sweeps` makes outside the sign-off. The loop model gives",
             "the lock time over the whole output range and the jitter at every pump code at the six model",
             "points, and the whole loop on transistors gives the IP's power over the range at tt. Each",
             "block's shortest bench also runs once at the crossings of process, temperature, supply and",
             "passives that the sign-off's three corners leave out, and the ring's start drift is followed",
             "over 10 us. A run that failed stands in its section in place of its figure, and `make sweeps`",
             "then exits non-zero.", "",
             f"| section | made by | wall time on {sweep.get('cores', '?')} cores |", "|---|---|---|",
             f"| Lock time over the range | the loop model on the parameter files of {runs_text(sweep['sources'])} | "
             f"{minutes(spans.get('lock'))} |",
             f"| Jitter against the pump code | the same, with this sweep's pump runs at every code | "
             f"{minutes(spans.get('pump codes'))} for the pump runs, {minutes(spans.get('jitter'))} for the model |",
             f"| Power over the range | this sweep's transistor runs, the VCO extracted; the band and VCTRL from "
             f"{sweep.get('power_source') or 'no parameter file'} | {minutes(spans.get('power'))} |",
             f"| Crossings | this sweep's bench runs, on the schematic with estimated wire loads | "
             f"{minutes(spans.get('crossings'))} |",
             "| Start drift | " + (f"the log of the run of benches/start_drift.py at commit {sweep['drift_from']}, reused | |"
                                   if sweep.get("drift_from") else
                                   f"this sweep's run of benches/start_drift.py, on the schematic | "
                                   f"{minutes(spans.get('drift'))} |"), ""]
    if spans.get("model bench"):
        lines += [f"The model bench ran at the six model points in {minutes(spans['model bench'])}.", ""]

    # lock
    lines += ["## Lock time over the range", "",
              "The model runs the band search and the lock detector as the logic does, from reset release,",
              "with the pump table that the logic carries. It is run at 41 targets from 800 to 1000 MHz in",
              "5 MHz steps and from four starting phases (0, 1/4, 1/2 and 3/4 of a divided period), and each",
              "entry is the slowest of the four, in us. The divider is fixed at 16, so each target has exactly",
              "one reference (target / 16), from 50 MHz at 800 MHz to 62.5 MHz at 1000 MHz. The start, search",
              "and settling are those of `lock_us`, whose row allows 20 us.", ""]
    lines += lock_lines(sweep["lock"], sweep["sources"], rows)

    # jitter
    lines += ["", "## Jitter against the pump code", "",
              "At each model point every band in use is given one pump code, for each of the codes that the",
              "pump takes, and the model computes the loop's bandwidth, peaking and phase margin over the bands",
              "in use at both references, and its jitter (10 kHz to 100 MHz) at each band's lowest and highest",
              "target, as it does for `bw_min_mhz`, `bw_max_mhz`, `peaking_db` and `jitter_ps`. The jitter is",
              "the worst band's. It is an estimate from simulated sensitivities and device noise, because",
              "ngspice has no periodic noise analysis and its devices are silent in transient. The model bench",
              "measures the pump only at the table's codes, so this sweep runs the pump pulsed through the PFD",
              "and its .noise at every code with the bench's own decks, on the extracted VCO's netlist, and",
              "takes every other parameter from the parameter file. The last two columns of the first table",
              "check that step: the jitter at the table's code from the file alone and with the sweep's pump",
              "runs.", ""]
    lines += jitter_lines(sweep["jitter"], sweep["sources"], rows)

    # power
    lines += ["## Power over the range", "",
              "The whole loop on transistors, with the drawn VCO's extraction, runs ten reference cycles",
              "started in lock as the loop bench's lock run does (REF's first edge a sixteenth of a period",
              "before DIV's), at tt, 1.8 V and 27 C. The band is the one that the search picks at VMID, its pump",
              "code comes from the table, VCTRL starts where the model puts that band on the target, and the",
              "reference is target / 16. Power is the mean supply current over the last four cycles times",
              "the supply, the output buffer driving its lane loads and the reference's kit buffer included.",
              f"The band and VCTRL come from {sweep.get('power_source', 'an unnamed run')}. The power row",
              "itself holds at 1.0 GHz.", ""]
    lines += power_lines(sweep["power"], sweep.get("power_source"), rows)

    # crossings
    lines += ["", "## Crossings", "",
              "Each block's shortest bench runs once at each crossing, on the schematic with estimated wire",
              "loads. The output buffer's duty bench was not run at the crossings.", ""]
    lines += crossing_lines(sweep["crossings"], rows)

    # drift
    lines += ["", "## Start drift", ""]
    text, error = sweep["drift"]
    if sweep.get("drift_from"):
        lines += [f"This log is reused from the run of benches/start_drift.py at commit {sweep['drift_from']}.", ""]
    if error:
        lines.append(f"Failed: {error}." if text is not None else f"Not run: {error}.")
    if text and text.strip():
        lines += ["```", bare(text.strip()), "```"]
    Path(out).write_text("\n".join(lines) + "\n")


def failures(sweep):
    """Every failure of a sweep, in words: none means the sweep ran whole."""
    out = [f"{name} at {crossing}" for (name, crossing), (_, error) in sweep["crossings"].items() if error]
    if sweep["drift"][1]:
        out.append("start drift")
    for point, (value, error) in sweep["lock"].items():
        if error or any("error" in r for r in value):
            out.append(f"lock at {point}")
    for point, (value, error) in sweep["jitter"].items():
        if error or any("error" in r for r in value["rows"]):
            out.append(f"jitter at {point}")
    for target, (value, error) in sweep["power"].items():
        if error or power_failures(value):
            out.append(f"power at {target / 1e6:.0f} MHz")
    return out


# --------------------------------------------------------------------------- the run

def run_sweep(args, points):
    """Every section, side by side within the core budget; the sweep's results."""
    work = Path(args.work).resolve()
    budget = Budget(args.jobs)
    table = read_table()
    model = [p for p in points if p != POWER_POINT]
    drift_jobs = 0 if args.drift_log else min(3, args.jobs)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=64)

    # the longest runs first
    drift = pool.submit(budget.run, "drift", drift_jobs, start_drift, work / "start_drift", max(1, drift_jobs),
                        args.drift_log)
    crossing_jobs = {(name, crossing): pool.submit(budget.run, "crossings", 1, guarded, name, crossing,
                                                   work / f"{name}_{crossing}")
                     for crossing in CROSSINGS for name in BENCHES}

    def params_job(point, benches, need):
        count = 0 if args.params_from else 1
        section = "params" if args.params_from else "model bench"
        return budget.run(section, count, params_source, args.params_from, work / f"params_{point}", point,
                          points[point], benches, need)

    params = {p: pool.submit(params_job, p, ("model",), SECTIONS) for p in model}
    power_params = pool.submit(params_job, POWER_POINT, ("loop", "model"), ("vco", "pump", "filter", "pfd", "bias"))
    pump_codes = {p: pool.submit(budget.run, "pump codes", 1,
                                 lambda p=p: measure_pump_codes(make_corner(work / f"pump_{p}", p, points[p])))
                  for p in model}

    def lock_job(point):
        (found, error) = params[point].result()
        if error:
            return None, error
        data, found_params, _ = found
        return budget.run("lock", 1, lock_sweep, found_params, table)

    def jitter_job(point):
        (found, error), (measured, pump_error) = params[point].result(), pump_codes[point].result()
        if error or pump_error:
            return None, error or f"the pump runs at every code: {pump_error}"

        def both():
            data, found_params, _ = found
            own = parse(with_pump_codes(data, measured), "the parameter file with the sweep's pump runs")
            say(f"* jitter against the pump code at {point}: started")
            rows = jitter_sweep(own, table, measured["codes"])
            check = dict(run=table_jitter(found_params, table), own=table_jitter(own, table))
            say(f"* jitter against the pump code at {point}: done")
            return dict(rows=rows, check=check)
        return budget.run("jitter", 1, both)

    def power_job(target):
        found, error = power_params.result()
        if error:
            return None, f"the parameters at {POWER_POINT}: {error}"
        _, found_params, _ = found
        return budget.run("power", 1, lambda: power_target(
            make_corner(work / f"power_{target / 1e6:.0f}", POWER_POINT, points[POWER_POINT]),
            found_params, table, target))

    locks = {p: pool.submit(lock_job, p) for p in model}
    jitters = {p: pool.submit(jitter_job, p) for p in model}
    powers = {t: pool.submit(power_job, t) for t in POWER_TARGETS}

    sweep = dict(crossings={}, cores=args.jobs, drift_from=args.drift_commit)
    for job, future in crossing_jobs.items():
        value, error = future.result()
        sweep["crossings"][job] = value if value is not None else ({}, error)
    value, error = drift.result()
    sweep["drift"] = value if value is not None else (None, error)
    sweep["lock"] = {p: f.result() for p, f in locks.items()}
    sweep["jitter"] = {p: f.result() for p, f in jitters.items()}
    sweep["power"] = {t: f.result() for t, f in powers.items()}
    sweep["sources"] = {p: f.result()[0][2] for p, f in params.items() if f.result()[0]}
    found = power_params.result()[0]
    sweep["power_source"] = found[2] if found else None
    sweep["spans"] = dict(budget.spans)
    pool.shutdown()
    return sweep


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs and model sweeps at once")
    parser.add_argument("--out", default=str(ROOT / "doc" / "sweeps.md"))
    parser.add_argument("--drift-log", help="take the start drift from this log of an earlier run")
    parser.add_argument("--drift-commit", help="the commit that earlier run was made at")
    parser.add_argument("--params-from", help="take the model's parameter files from this sign-off run's folder "
                                              "(<point>/model_params.json) instead of running the model bench")
    args = parser.parse_args(argv)
    if bool(args.drift_log) != bool(args.drift_commit):
        print("sweeps: --drift-log and --drift-commit go together", file=sys.stderr)
        return 2
    if args.params_from and not Path(args.params_from).is_dir():
        print(f"sweeps: no folder {args.params_from}", file=sys.stderr)
        return 2
    try:
        points = model_points()
    except (SweepError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweeps: the sign-off's model points: {error}", file=sys.stderr)
        return 2
    start = time.time()
    sweep = run_sweep(args, points)
    write_report(sweep, Path(args.out))
    failed = failures(sweep)
    say(f"wrote {args.out} after {(time.time() - start) / 60:.1f} min; {len(failed)} parts failed"
        + (": " + ", ".join(failed) if failed else ""))
    for section, (first, last) in sorted(sweep["spans"].items()):
        say(f"* {section}: {(last - first) / 60:.1f} min")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
