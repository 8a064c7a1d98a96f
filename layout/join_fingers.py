#!/usr/bin/env python3
"""VCO extraction with its fingers joined"""
import argparse
import sys
from collections import defaultdict


def join(text):
    """The extracted netlist with every set of transistor fingers that share model, gate,
    bulk, channel ends, width and length written as one device of nf fingers, its areas and
    perimeters summed. Capacitors, resistors and the rest pass through unchanged."""
    head, body, tail = [], [], []
    place = head
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            head.append(line)
            place = body
            continue
        if words and words[0].lower() == ".ends":
            place = tail
        place.append(line)
    if not body or not tail:
        raise ValueError("no subcircuit in the extraction")

    # group the fingers
    groups = defaultdict(list)
    order, kept = [], []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or "fet" not in words[5]:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:])
        if set(params) != {"w", "l", "ad", "as", "pd", "ps"}:
            raise ValueError(f"{name}: unexpected parameters {sorted(params)}")
        key = (model, gate, frozenset((drain, source)), bulk, params["w"], params["l"])
        if key not in groups:
            order.append(key)
        groups[key].append((name, drain, source, {k: float(v) for k, v in params.items()}))

    # write one device a group
    devices = []
    for key in order:
        model, gate, _, bulk, w, l = key
        fingers = groups[key]
        name, drain, source, _ = fingers[0]
        # a finger drawn the other way round gives its drain's diffusion to the first one's source
        total = dict(w=0.0, ad=0.0, pd=0.0, **{"as": 0.0, "ps": 0.0})
        for _, finger_drain, _, p in fingers:
            same = finger_drain == drain
            total["w"] += p["w"]
            total["ad"] += p["ad" if same else "as"]
            total["as"] += p["as" if same else "ad"]
            total["pd"] += p["pd" if same else "ps"]
            total["ps"] += p["ps" if same else "pd"]
        devices.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={l} nf={len(fingers)} "
                       f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    fingers = sum(len(g) for g in groups.values())
    note = f"* generated: {fingers} transistor fingers of Magic's extraction joined into {len(devices)} devices by layout/join_fingers.py"
    return "\n".join([note] + head + devices + kept + tail) + "\n", fingers, len(devices)


def main():
    parser = argparse.ArgumentParser(description="join the fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("joined")
    args = parser.parse_args()
    with open(args.extracted) as source:
        text = source.read()
    try:
        joined, fingers, devices = join(text)
    except ValueError as error:
        print(f"join_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.joined, "w") as target:
        target.write(joined)
    print(f"join_fingers: {fingers} fingers into {devices} devices, {args.joined}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
