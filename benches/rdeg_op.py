#!/usr/bin/env python3
"""Degeneration resistor, drawn against designed"""
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402
from blocks import VCO_SCHEMATIC, device_nets, subcircuit  # noqa: E402
from spice import ROOT, BenchError, ngspice  # noqa: E402

MODEL = "sky130_fd_pr__res_high_po_0p69"
DESIGNED_L = 69.862            # the level control's degeneration as one device, in um
EXTRACTED = ROOT / "build" / "vco" / "vco_joined.spice"
LIMIT_PCT = 1.0


def segments(netlist, tag):
    """The VCO's degeneration segments as cards driven from ls1 to ls2, with private inner nets."""
    _, body = subcircuit("vco", [Path(netlist).read_text()])
    cards, length = [], 0.0
    for card in body:
        name, nets, tail = device_nets(card)
        if tail[0] != MODEL:
            continue
        mapped = [{"ls1": tag, "ls2": "0", "vss": "0"}.get(n.lower(), f"{tag}_{n}") for n in nets]
        cards.append(f"x{tag}_{name} {' '.join(mapped + tail)}")
        length += float(re.search(r"\bl=([\d.]+)", card).group(1))
    if not cards:
        raise BenchError(f"{netlist}: no {MODEL} in the vco block")
    return cards, length


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--res", default="typical", choices=sorted(corners.LEVELS))
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "rdeg")
    args = parser.parse_args()
    args.dir.mkdir(parents=True, exist_ok=True)
    header = corners.header(args.dir / "header.spice", args.process, args.temp, 1.8, res=args.res, cap=args.res)

    # Gather the designed device and each netlist's segments
    chains = [("designed", f"one {DESIGNED_L} um device",
               [f"xdesigned designed 0 0 {MODEL} l={DESIGNED_L}"])]
    cards, length = segments(VCO_SCHEMATIC, "schematic")
    chains.append(("schematic", f"ip/vco.spice, {len(cards)} segments, {length:.2f} um", cards))
    if args.extracted.is_file():
        cards, length = segments(args.extracted, "extracted")
        chains.append(("extracted", f"the extraction, {len(cards)} segments, {length:.2f} um", cards))
    else:
        print(f"no extraction at {args.extracted}: run make extract for the drawn segments")

    # Drive each chain with 1 V and print its resistance
    lines = [f"* sicring degeneration resistor at {args.process}, {args.temp:g} C", f".include {header}"]
    for tag, _, cards in chains:
        lines += [f"v{tag} {tag} 0 1", *cards]
    lines += [".control", "op", *(f"print 1/abs(i(v{tag}))" for tag, _, _ in chains), ".endc", ".end"]
    print(f"running the op deck in {args.dir}")
    log = ngspice(args.dir, "rdeg_op", "\n".join(lines) + "\n", minutes=2)
    ohms = {}
    for tag, _, _ in chains:
        found = re.search(rf"(?m)^1/abs\(i\(v{tag}\)\)\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"no resistance printed for {tag}; see {args.dir / 'rdeg_op.log'}")
        ohms[tag] = float(found.group(1))

    # Report each chain against the designed device
    print(f"degeneration resistor at {args.process}, {args.temp:g} C, resistors {args.res}")
    status = 0
    for tag, about, _ in chains:
        error = 100 * (ohms[tag] / ohms["designed"] - 1)
        print(f"  {tag:10s} {ohms[tag] / 1e3:8.3f} kohm  {error:+6.2f} %  ({about})")
        if abs(error) > LIMIT_PCT:
            status = 1
    if status:
        print(f"a drawn resistance is more than {LIMIT_PCT} % from the designed one")
    return status


if __name__ == "__main__":
    sys.exit(main())
