#!/usr/bin/env python3
"""Close the loop at tt with some blocks as transistors and the rest behavioural.

    python3 benches/swap.py                 every block behavioural
    python3 benches/swap.py vco div16       those two as transistors (ip/), the rest from benches/behavioural/

The way the loop was first closed: behavioural stand-ins for every block, then one block
swapped for its transistors at a time, the loop locked at tt after each swap. Runs the loop
bench (benches/run.py loop) at tt, 1.80 V, 27 C in build/swap/<swapped blocks>/.
"""
import subprocess
import sys
from pathlib import Path
import os

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["vco", "div16", "pfd", "cp", "lf", "buf", "bias"]


def main(swapped):
    unknown = [b for b in swapped if b not in BLOCKS]
    if unknown:
        sys.exit(f"unknown block {unknown}: choose from {' '.join(BLOCKS)}")
    work = ROOT / "build" / "swap" / ("-".join(swapped) or "behavioural")
    work.mkdir(parents=True, exist_ok=True)
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (work / "header.spice").write_text(f".lib {lib} tt\n.temp 27\n.param vdd=1.8\n")
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    parts = [(ROOT / "ip" if b in swapped else ROOT / "benches" / "behavioural") / f"{b}.spice" for b in BLOCKS]
    (work / "netlist.spice").write_text("".join(p.read_text() + "\n" for p in parts))
    if "pfd" in swapped:
        cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        with open(work / "netlist.spice", "a") as out:
            out.write(f".include {cells}\n")
    return subprocess.call([sys.executable, str(ROOT / "benches" / "run.py"), "loop", "--header", str(work / "header.spice"),
                            "--netlist", str(work / "netlist.spice"), "--dir", str(work), "--corner", "tt"])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
