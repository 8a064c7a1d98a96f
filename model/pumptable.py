"""Pump-code table"""
import argparse
import json
import math
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from .params import load
from .usage import bands_in_use, gain_points, REFERENCES
from .zdomain import LoopModel

ROOT = Path(__file__).resolve().parent.parent
TABLE_JSON = ROOT / "model" / "pump_table.json"
TABLE_SVH = ROOT / "rtl" / "pump_table.svh"
BANDWIDTH = (1.5e6, 4.5e6)
CENTRE = math.sqrt(BANDWIDTH[0] * BANDWIDTH[1])
PEAKING_DB = 3.0


def read_table(path=TABLE_JSON):
    """The table the logic carries: {band: code}."""
    data = json.loads(Path(path).read_text())
    table = {int(b): int(c) for b, c in data["codes"].items()}
    if sorted(table) != list(range(16)) or not all(0 <= c <= 15 for c in table.values()):
        raise ValueError(f"{path}: the table must give a code of 0 to 15 for each of the 16 bands")
    return table


class GainCurve:
    """Bandwidth and peaking of one corner's filter at one reference, against the loop gain
    Icp x Kvco, on a grid that is interpolated (both figures depend on the product alone)."""

    def __init__(self, filter_values, n_div, f_ref, low, high, tuning=None):
        self.products = np.geomspace(low / 1.2, high * 1.2, 40)
        figures = []
        for product in self.products:
            model = LoopModel(filter_values, product / 1e8, 1e8, n_div, f_ref, tuning)
            try:
                figures.append((model.bandwidth(), model.peaking_db()))
            except ValueError:
                # a loop this fast is no candidate: mark it far outside the window
                figures.append((f_ref / 2, 100.0))
        self.bw, self.peaking = (np.array(x) for x in zip(*figures))

    def __call__(self, product):
        x = math.log(product)
        grid = np.log(self.products)
        if not grid[0] <= x <= grid[-1]:
            raise ValueError("loop gain outside the table's grid")
        return (math.exp(np.interp(x, grid, np.log(self.bw))), float(np.interp(x, grid, self.peaking)))


def score(figures):
    """How far a set of (bandwidth, peaking) misses the window, then how far it strays from the
    window's geometric centre; the smaller the better."""
    miss = sum(max(0.0, math.log(BANDWIDTH[0] / bw)) + max(0.0, math.log(bw / BANDWIDTH[1]))
               + max(0.0, (pk - PEAKING_DB) / PEAKING_DB) for bw, pk in figures)
    spread = max(abs(math.log(bw / CENTRE)) for bw, _ in figures)
    return miss, spread


def choose(corners, log=print):
    """For each band, the one code whose loop gain keeps the bandwidth inside its window, and
    nearest its centre, at every corner file where the band is in use (at every file for a band
    that none uses), at both references and over the band's gain where it locks."""
    codes = sorted(set.intersection(*(set(p.pump) for p in corners)))
    if not codes:
        raise ValueError("the corner files share no pump code")
    plans = []
    for p in corners:
        used = bands_in_use(p)
        gains = {b: gain_points(p, b, used.get(b, [float(p.f_vco(b, p.vmid_v))])) for b in range(16)}
        icp = {c: sum(p.icp(c)) / 2 for c in codes}
        positive = [x for g in gains.values() for x in g if x > 0]
        if not positive:
            raise ValueError(f"{p.corner} at {p.temp_c:g} C: no band has a positive gain")
        low, high = min(positive) * min(icp.values()), max(positive) * max(icp.values())
        for b in sorted(used):
            if min(gains[b]) <= 0:
                log(f"  {p.corner} at {p.temp_c:g} C: band {b} tunes backwards where it locks "
                    f"({min(gains[b]) / 1e6:.0f} MHz/V); no code serves it there")
        curves = [GainCurve(p.filter, p.n_div, f_ref, low, high, p.tuning) for f_ref in REFERENCES]
        plans.append((p, used, gains, icp, curves))
        log(f"  {p.corner} at {p.temp_c:g} C: bands in use {sorted(used)}")
    table, figures = {}, {}
    for band in range(16):
        users = [plan for plan in plans if band in plan[1]] or plans
        best = None
        for code in codes:
            points = [curve(plan[3][code] * g) for plan in users for curve in plan[4] for g in plan[2][band] if g > 0]
            if not points:
                raise ValueError(f"band {band} has no positive gain at any corner file")
            key = score(points) + (code,)
            if best is None or key < best[0]:
                best = (key, code, points)
        table[band] = best[1]
        bws = [bw for bw, _ in best[2]]
        figures[band] = dict(bw_min_mhz=min(bws) / 1e6, bw_max_mhz=max(bws) / 1e6,
                             peaking_db=max(pk for _, pk in best[2]), in_use=any(band in plan[1] for plan in plans))
        log(f"  band {band:2d}: code {best[1]:2d}, bandwidth {min(bws) / 1e6:.2f} to {max(bws) / 1e6:.2f} MHz, "
            f"peaking {figures[band]['peaking_db']:.2f} dB" + ("" if figures[band]["in_use"] else " (in use nowhere)"))
    return table, figures


def svh_text(table, runs):
    default = Counter(table.values()).most_common(1)[0][0]
    lines = [f"// Generated by model/pumptable.py from the model bench's parameter files of {runs}; do not edit.",
             "function automatic logic [3:0] pump_for_band(input logic [3:0] band);",
             "  case (band)"]
    lines += [f"    4'd{b}: pump_for_band = 4'd{table[b]};" for b in range(16)]
    lines += [f"    default: pump_for_band = 4'd{default};", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def describe(corners):
    commits = sorted({p.source.get("commit", "unknown") for p in corners})
    points = ", ".join(f"{p.corner} {p.temp_c:g} C" for p in corners)
    return f"{points} (commit {', '.join(commits)})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the pump-code table from the model bench's parameter files")
    parser.add_argument("files", nargs="+", help="model_params.json of each corner and temperature")
    parser.add_argument("--json", default=str(TABLE_JSON))
    parser.add_argument("--svh", default=str(TABLE_SVH))
    args = parser.parse_args(argv)
    print(f"reading {len(args.files)} parameter files")
    corners = [load(f, need=("vco", "tuning", "pump", "filter")) for f in args.files]
    table, figures = choose(corners)
    runs = describe(corners)
    body = json.dumps({"codes": {str(b): c for b, c in table.items()},
                       "figures": {str(b): f for b, f in figures.items()}}, indent=1)
    # the first line says what made the file, as for the include
    generated = json.dumps(f"by model/pumptable.py from the model bench's parameter files of {runs}; do not edit")
    Path(args.json).write_text('{"generated": ' + generated + ",\n" + body[2:] + "\n")
    Path(args.svh).parent.mkdir(parents=True, exist_ok=True)
    Path(args.svh).write_text(svh_text(table, runs))
    print(f"wrote {args.json} and {args.svh}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
