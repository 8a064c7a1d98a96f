#!/usr/bin/env python3
"""VCO extraction with its fingers joined"""
import argparse
import sys
from collections import defaultdict


def join(text):
    """The extracted netlist with every set of transistor fingers that share model, gate,
    bulk, channel ends, width and length written as one finger multiplied by their count.
    Capacitors, resistors and the rest pass through unchanged."""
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
    # A group becomes one finger multiplied m times, not one device of nf fingers: the kit
    # scales a corner's threshold shift by the instance's width, which must stay a finger's,
    # and draws mismatch once an instance with the spread of the whole area (mult).
    devices = []
    for key in order:
        model, gate, _, bulk, w, l = key
        fingers = groups[key]
        name, drain, source, _ = fingers[0]
        # a finger drawn the other way round gives its drain's diffusion to the first one's source
        total = dict(ad=0.0, pd=0.0, **{"as": 0.0, "ps": 0.0})
        for _, finger_drain, _, p in fingers:
            same = finger_drain == drain
            total["ad"] += p["ad" if same else "as"]
            total["as"] += p["as" if same else "ad"]
            total["pd"] += p["pd" if same else "ps"]
            total["ps"] += p["ps" if same else "pd"]
        count = len(fingers)
        each = {k: v / count for k, v in total.items()}
        devices.append(f"{name} {drain} {gate} {source} {bulk} {model} w={w} l={l} "
                       f"ad={each['ad']:.6g} as={each['as']:.6g} pd={each['pd']:.6g} ps={each['ps']:.6g}"
                       + (f" m={count} mult={count}" if count > 1 else ""))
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
