#!/usr/bin/env python3
# sicring_ctrl flow bench

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
DESIGN = "sicring_ctrl"
PLATFORM = "sky130hd"

# time-outs in seconds
FLOW_SECONDS = 2100
CHECK_SECONDS = 600

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report {path}")
    return text


def worst_slack(text, source="report"):
    slacks = [float(value) for value in re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)", text, re.M)]
    if not slacks:
        raise ReportError(f"no slack in {source}")
    return min(slacks)


def route_violations(text, source="route log"):
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError(f"no violation count in {source}")
    if "Complete detail routing" not in text and "DRT-0198" not in text:
        raise ReportError(f"detailed routing did not complete in {source}")
    return int(counts[-1])


def magic_drc_count(text, source="Magic log"):
    match = re.findall(r"^magic_drc_total = (\d+)\s*$", text, re.M)
    if not match:
        raise ReportError(f"no DRC count in {source}")
    return int(match[-1])


def netgen_errors(text, source="LVS report"):
    if "Final result:" not in text:
        raise ReportError(f"no final result in {source}")
    verdict = text.rsplit("Final result:", 1)[1].strip()
    if verdict.startswith("Circuits match uniquely.") and "Property errors were found" not in text:
        return 0
    if not verdict.startswith(("Circuits match", "Netlists do not match", "Top level cell failed pin matching")):
        raise ReportError(f"no verdict after the final result in {source}")

    # Count the devices and nets that differ, and at least one error for any other verdict
    counts = re.findall(r"Number of (?:devices|nets): (\d+)\s*\|\s*Number of (?:devices|nets): (\d+) \*\*Mismatch\*\*",
                        text)
    return max(1, sum(abs(int(first) - int(second)) for first, second in counts))


def power_mw(text, source="power report"):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                return float(fields[4]) * 1e3
            except ValueError:
                break
    raise ReportError(f"no total power in {source}")


def area_um2(text, source="area report"):
    match = re.search(r"Design area\s+" + NUMBER + r"\s+um\^2", text)
    if not match:
        raise ReportError(f"no design area in {source}")
    return float(match.group(1))


def rename_escaped(text):
    # Netgen reads an escaped Verilog name such as \count[3] badly, so each becomes a plain one.
    def plain(match):
        return "esc_" + re.sub(r"[^A-Za-z0-9_]", "_", match.group(1))
    return re.sub(r"\\(\S+)", plain, text)


def run(command, log, seconds, env, cwd):
    print(f"running {' '.join(str(part) for part in command[:3])} ... (log {log.name})", flush=True)
    start = time.time()
    with open(log, "w") as handle:
        # Run in a session of its own so that a time-out also ends the tools that make started
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            returncode = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ReportError(f"{command[0]} timed out after {seconds} s, see {log}")
    print(f"  done in {time.time() - start:.0f} s, exit {returncode}", flush=True)
    if returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"{command[0]} exited {returncode}, see {log}")


def main():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "xterm")
    env["PROJECT_ROOT"] = str(ROOT)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise ReportError(f"{name} is not set")

    # Start from an empty build
    if BUILD.exists():
        shutil.rmtree(BUILD)
    checks = BUILD / "checks"
    checks.mkdir(parents=True)
    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
    env["FLOW_RESULTS"] = str(results)
    env["FLOW_CHECKS"] = str(checks)
    env["FLOW_GDS"] = str(results / "6_final.gds")

    # Run the stock flow to the final GDS
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={BUILD}", "finish"], BUILD / "flow.log", FLOW_SECONDS, env, BUILD)

    # Measure time, power and area on the routed block
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
        checks / "report.log", CHECK_SECONDS, env, checks)

    # Check the GDS with Magic and compare it with Netgen
    magicrc = f"{env['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(FLOW / "magic.tcl")],
        checks / "magic.log", CHECK_SECONDS, env, checks)
    source = read_report(checks / "lvs_source.v")
    (checks / "lvs_source_renamed.v").write_text(rename_escaped(source))
    run(["netgen", "-batch", "source", str(FLOW / "netgen.tcl")], checks / "netgen.log", CHECK_SECONDS, env, checks)

    # Read the figures
    figures = {
        "setup_slack_ns": worst_slack(read_report(checks / "setup_slow.rpt"), "setup report"),
        "hold_slack_ns": worst_slack(read_report(checks / "hold_fast.rpt"), "hold report"),
        "route_violations": route_violations(read_report(logs / "5_2_route.log")),
        "magic_drc_violations": magic_drc_count(read_report(checks / "magic.log")),
        "lvs_errors": netgen_errors(read_report(checks / "lvs.rpt")),
        "power_mw": power_mw(read_report(checks / "power.rpt")),
        "area_um2": area_um2(read_report(checks / "report.log"), "report log"),
    }
    figures["drc_violations"] = figures["route_violations"] + figures["magic_drc_violations"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
