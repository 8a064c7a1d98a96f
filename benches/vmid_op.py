#!/usr/bin/env python3
"""VMID at the ring bench's operating point"""
import argparse
import concurrent.futures
import sys
import threading
import tomllib
from argparse import Namespace
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402
from ring import RING_CYCLES, T_FIRST, T_START, V_MID, ring_point, run_ring_points  # noqa: E402
from spice import ROOT, BenchError, Corner  # noqa: E402

EXTRACTED = ROOT / "build" / "vco" / "vco_joined.spice"
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.71, 1.89)

# The vmid row's window. A bias block that lands on a false state puts VMID far outside it
# (0.01 to 0.40 V, or near VDD).
VMID_WINDOW = (0.67, 0.73)

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(text, flush=True)


def process_corners():
    """Each corner of the specification's limits as (name, process, res, cap)."""
    limits = tomllib.loads((ROOT / "signoff" / "sicring.limits.toml").read_text())
    return [(c["name"], c["process"], c.get("res", "typical"), c.get("cap", "typical")) for c in limits["corner"]]


def drawn_netlist(path):
    """The blocks from ip/ with the drawn VCO's extraction in place of its schematic."""
    if not EXTRACTED.is_file():
        raise BenchError(f"no {EXTRACTED.relative_to(ROOT)}: run make extract first")
    corners.netlist(path, [b for b in corners.BLOCKS if b != "vco"])
    with open(path, "a") as out:
        out.write(EXTRACTED.read_text() + "\n")
    return Path(path)


def run_point(work, netlist, name, process, res, cap, temp, vdd, bands):
    """The ring bench's first pass (every band at VMID) at one point: VMID (V) for each band."""
    tag = f"{name}_{temp:g}_{vdd:g}"
    folder = work / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header(folder / "header.spice", process, temp, vdd, res, cap)
    corner = Corner(Namespace(header=str(header), netlist=str(netlist), dir=str(folder), corner=name))
    say(f"* {tag}: started")
    points = [ring_point(b, V_MID, temp, vdd, RING_CYCLES / (T_FIRST - T_START)) for b in bands]
    found = run_ring_points(corner, points, "mid")
    vmid = {p["band"]: p["vmid"] for p in found}
    say(f"* {tag}: VMID {min(vmid.values()):.4f} to {max(vmid.values()):.4f} V over {len(bands)} bands")
    return tag, vmid


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "vmid_op")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bands", type=int, nargs="+", default=list(range(16)))
    args = parser.parse_args()
    args.dir.mkdir(parents=True, exist_ok=True)
    netlist = drawn_netlist(args.dir / "netlist.spice")

    # Run every corner at both temperature ends, 27 C and both supplies
    jobs = [(name, process, res, cap, temp, vdd) for name, process, res, cap in process_corners()
            for temp in TEMPS for vdd in SUPPLIES]
    results, failed = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_point, args.dir, netlist, *job, args.bands): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, _, _, _, temp, vdd = futures[future]
            try:
                tag, vmid = future.result()
                results[tag] = vmid
            except BenchError as error:
                tag = f"{name}_{temp:g}_{vdd:g}"
                failed[tag] = str(error)
                say(f"* {tag}: failed: {error}")

    # Report each point against the window
    low, high = VMID_WINDOW
    print(f"VMID at the ring bench's operating point, bands {args.bands[0]} to {args.bands[-1]}")
    status = 1 if failed else 0
    for name, _, _, _, temp, vdd in jobs:
        tag = f"{name}_{temp:g}_{vdd:g}"
        if tag in failed:
            print(f"  {name:3s} {temp:5g} C {vdd:5.2f} V  failed")
            continue
        values = results[tag].values()
        inside = all(low <= v <= high for v in values)
        status |= not inside
        print(f"  {name:3s} {temp:5g} C {vdd:5.2f} V  {min(values):.4f} to {max(values):.4f} V"
              + ("" if inside else f"  outside {low:.2f} to {high:.2f} V"))
    if status:
        print("a point failed or left the window")
    return status


if __name__ == "__main__":
    sys.exit(main())
