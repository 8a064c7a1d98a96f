#!/usr/bin/env python3
"""Sweeps outside the sign-off: the crossings and the ring's start drift"""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402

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


def say(text):
    print(text, flush=True)


def limits():
    """Rows of the locked limits and the project's own, by name: (bench.figure, min, max)."""
    rows = {}
    for path in (ROOT / "signoff" / "sicring.limits.toml", ROOT / "signoff" / "sicring.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    return rows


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
        import json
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
        limit = " to ".join(str(x) for x in (low, high) if x is not None)
        out.append((row, value, ("at least " if high is None else "at most " if low is None else "") + limit, met))
    return out


def bare(text):
    """The text with every absolute path cut to its last name: the report is committed."""
    return PATH.sub(r"\1", text)


def start_drift(work, jobs, log=None):
    """The ring's start drift at tt, ss and ff (benches/start_drift.py); (text, error)."""
    if log:
        say(f"* start drift: the log of an earlier run, {log}")
        text = Path(log).read_text()
        if not re.search(r"^start drift (within|over) ", text, re.M):
            return text, "the earlier run's log ends without its verdict"
        return text, None
    script = HERE / "start_drift.py"
    if not script.exists():
        return None, "benches/start_drift.py is not built yet"
    say("* start drift at tt, ss and ff: started")
    done = subprocess.run([sys.executable, str(script), "--dir", str(work), "--jobs", str(jobs)],
                          capture_output=True, text=True)
    (work / "start_drift.log").parent.mkdir(parents=True, exist_ok=True)
    (work / "start_drift.log").write_text(done.stdout + done.stderr)
    say("* start drift: done")
    if done.returncode != 0:
        return done.stdout, f"exit {done.returncode}"
    return done.stdout, None


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def write_report(results, drift, out, drift_from=None):
    rows = limits()
    lines = [f"<!-- generated by benches/sweeps.py (make sweeps) from commit {commit()} on "
             f"{datetime.date.today().isoformat()}; do not edit -->", "",
             "# Sweeps", "",
             "These runs are made outside the sign-off by `make sweeps`. Each block's shortest bench runs",
             "once at the crossings of process, temperature, supply and passives that the sign-off's",
             "three corners leave out. Figures are from the schematic with estimated wire loads.", "",
             "## Crossings", "",
             "| crossing | process | temperature | supply | resistors and capacitors |", "|---|---|---|---|---|"]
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
    lines += ["", "The output buffer's own bench (duty under mismatch) is not built yet, so it was not run",
              "at the crossings.", "", "## Start drift", ""]
    text, error = drift
    if drift_from:
        lines += [f"This log is reused from the run of benches/start_drift.py at commit {drift_from}.", ""]
    if error:
        lines.append(f"Failed: {error}." if text is not None else f"Not run: {error}.")
    if text and text.strip():
        lines += ["```", bare(text.strip()), "```"]
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "doc" / "sweeps.md"))
    parser.add_argument("--drift-log", help="take the start drift from this log of an earlier run")
    parser.add_argument("--drift-commit", help="the commit that earlier run was made at")
    args = parser.parse_args(argv)
    if bool(args.drift_log) != bool(args.drift_commit):
        print("sweeps: --drift-log and --drift-commit go together", file=sys.stderr)
        return 2
    work = Path(args.work)
    drift = start_drift(work / "start_drift", args.jobs, args.drift_log)

    jobs = [(name, crossing) for crossing in CROSSINGS for name in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(guarded, job[0], job[1], work / f"{job[0]}_{job[1]}") for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    write_report(results, drift, Path(args.out), args.drift_commit)
    failed = [job for job, (figures, error) in results.items() if error]
    say(f"wrote {args.out}; {len(failed)} bench runs failed" + (f": {failed}" if failed else ""))
    return 1 if failed or drift[1] else 0


if __name__ == "__main__":
    sys.exit(main())
