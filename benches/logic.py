#!/usr/bin/env python3
"""Logic bench"""
import os
import re
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
TOP = "sicring_ctrl"


def say(text):
    print(f"logic: {text}", flush=True)


def cannot_run(text):
    say(f"cannot run: {text}")
    sys.exit(1)


def with_cocotb():
    """Run under a Python that has cocotb: this one, or the project's .venv."""
    try:
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        pass
    venv = ROOT / ".venv"
    if (venv / "bin" / "python").exists() and Path(sys.prefix).resolve() != venv.resolve():
        os.execv(str(venv / "bin" / "python"), [str(venv / "bin" / "python"), __file__] + sys.argv[1:])
    cannot_run("cocotb is not installed here or in .venv (make setup)")


def include_dirs():
    table = ROOT / "rtl" / "pump_table.svh"
    if not table.exists():
        cannot_run("rtl/pump_table.svh is missing; model/pumptable.py writes it")
    return [ROOT / "rtl"]


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        cannot_run("rtl/ holds no SystemVerilog")
    return files


def reset_test(work, includes):
    """The Icarus reset test: returns the count of outputs seen X or Z."""
    say("reset test: compiling")
    image = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "reset_tb"]
                           + [f"-I{folder}" for folder in includes] + [str(TESTS / "reset_tb.sv")]
                           + [str(path) for path in sources()], capture_output=True, text=True)
    (work / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        cannot_run(f"the reset test does not compile: {(build.stdout + build.stderr).strip().splitlines()[:1]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work / "reset_run.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode or len(found) != 1:
        cannot_run("the reset test printed no count of unknown outputs")
    for line in run.stdout.splitlines():
        if line.startswith("reset test:") or line.startswith("unknown output:"):
            say(line)
    return int(found[0]), re.findall(r"^unknown output: (\w+)$", run.stdout, re.M)


def follow(log, stop):
    """Print the cases' progress from the simulation's log as it grows."""
    case = re.compile(r"cocotb\.sicring_ctrl\s+(.*)$")
    regression = re.compile(r"cocotb\.regression\s+(running \S+.*|\S+ passed.*|\S+ failed.*)$")
    position = 0
    while True:
        done = stop.is_set()
        if log.exists():
            with log.open(errors="replace") as handle:
                handle.seek(position)
                for line in handle:
                    if not line.endswith("\n"):
                        break
                    position += len(line.encode(errors="replace"))
                    match = case.search(line) or regression.search(line)
                    if match:
                        say(match[1].strip())
        if done:
            return
        time.sleep(0.5)


def cocotb_cases(work, includes):
    """Run every cocotb case; returns {case: passed}."""
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(ROOT), str(TESTS)]
    runner = get_runner("icarus")
    build = work / "sim_build"
    say("cocotb: compiling")
    runner.build(sources=sources(), hdl_toplevel=TOP, includes=includes, build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=work / "cocotb_build.log")
    log = work / "cocotb.log"
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    stop = threading.Event()
    tail = threading.Thread(target=follow, args=(log, stop))
    tail.start()
    try:
        runner.test(test_module="test_sicring_ctrl", hdl_toplevel=TOP, build_dir=build, test_dir=work,
                    results_xml=str(results), seed=1, log_file=log)
    except SystemExit as code:
        stop.set()
        tail.join()
        cannot_run(f"the cocotb simulation ended with {code.code}; see cocotb.log")
    stop.set()
    tail.join()
    if not results.exists():
        cannot_run("the cocotb simulation wrote no results")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        skipped = case.find("skipped") is not None
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed and not skipped
    if not outcome:
        cannot_run("the cocotb simulation ran no case")
    return outcome


def main():
    with_cocotb()
    started = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    includes = include_dirs()

    unknown, names = reset_test(work, includes)
    outcome = cocotb_cases(work, includes)

    failed = [case for case, passed in outcome.items() if not passed]
    say(f"{len(outcome) - len(failed)} of {len(outcome)} cases passed; wall time {time.time() - started:.0f} s")
    for case in failed:
        print(f"* failed case: {case}")
    for name in names:
        print(f"* unknown output after reset: {name}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
