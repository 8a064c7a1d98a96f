#!/usr/bin/env python3
"""Ring start drift over 10 us at tt, ss and ff"""
import argparse
import concurrent.futures
import math
import sys
import threading
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corners  # noqa: E402
from blocks import ring_blocks, ring_start  # noqa: E402
from spice import OPTIONS, BenchError, bits, crossings, frequency, ngspice, read_raw  # noqa: E402

# signoff's corners, each at its own temperature and supply
CORNERS = {
    "tt": dict(process="tt", temp=27, vdd=1.80, res="typical", cap="typical"),
    "ss": dict(process="ss", temp=125, vdd=1.71, res="high", cap="high"),
    "ff": dict(process="ff", temp=-40, vdd=1.89, res="low", cap="low"),
}
V_MID = 0.70
TARGET_HZ = 1e9
T_RUN = 10e-6
T_SWITCH = 1e-6
T_SETTLE = 0.16e-6            # the band search counts this long after a switch
WINDOW = 16                   # ring cycles a frequency reading spans: one divided period
LIMIT_PCT = 0.4               # a quarter of a count of 64
T_BAND = 40e-9                # band pass: run length, and where its reading starts
T_BAND_FROM = 10e-9

# Source stepping gets 2000 iterations a step, not ngspice's 50 (itl2), as the second try of benches/spice.py. With 50 it fails in the
# transient's operating point at ff in most bands, and ngspice then falls back to a 10 us
# pseudo-transient that leaves the 1 M IBVCO filter node 9.7 mV short of its DC value, which
# the run then reads as drift (notes/vco-start-drift.md).
START_OPTIONS = ".options itl2=2000"
FALLBACK = ("source stepping failed", "Transient op started")

# Nodes whose drift the script reports, so that a slow one can be named
PROBES = ["v(ibvco)", "v(xbias.pb)", "v(xbias.pbf)", "v(vmid)", "v(vbp)", "v(xvco.vtri)"]

_print_lock = threading.Lock()
_slots = threading.Semaphore(3)


def say(text):
    with _print_lock:
        print(text, flush=True)


def checked(work, name, text, minutes=40):
    """Run a deck and fail if its operating point was not solved by source stepping."""
    with _slots:
        log = ngspice(work, name, text, minutes=minutes)
    found = [line for line in FALLBACK if line in log]
    if found:
        raise BenchError(f"{name}: the operating point fell back ('{found[0]}'), so the run does not "
                         f"start from the DC solution; see {work / (name + '.log')}")
    return log


def deck(name, corner, netlist, band_start, band_end, t_stop, step, save):
    """The VCO with its real loads: bias block, divider (running), output buffer and four 40 fF
    lanes per side, as the ring bench has them. PDB is high at the operating point, as in the
    loop deck. The band pins step from band_start to band_end at T_SWITCH with 100 ps edges."""
    v = corner["vdd"]
    lines = [f"* sicring start drift {name}", ".include header.spice", ".include netlist.spice", OPTIONS,
             START_OPTIONS,
             f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vpdb PDB 0 {v}", f"vctrl VCTRL 0 {V_MID}",
             f"vrst RSTB 0 PULSE(0 {v} 2n 50p 50p 1 2)"]
    for i, (a, b) in enumerate(zip(bits(band_start), bits(band_end))):
        if a == b:
            lines.append(f"vb{i} B{i} 0 {v * a}")
        else:
            lines.append(f"vb{i} B{i} 0 PWL(0 {v * a} {T_SWITCH:.4e} {v * a} {T_SWITCH + 100e-12:.4e} {v * b})")
    lines += ring_blocks(netlist)
    lines += ["cl1 CLKP 0 160f", "cl2 CLKN 0 160f", "* start the ring", *ring_start(),
              ".control", "set filetype=binary"]
    # stop half a step past a whole number of steps (see benches/ring.py)
    t_stop = (math.ceil(t_stop / step) + 0.5) * step
    lines += [f"save {save}", f"tran {step:.3e} {t_stop:.5e} 0 {step:.3e}", f"write {name}.raw {save}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_pass(work, label, corner):
    """Every band at VMID in one session; returns the frequencies in Hz."""
    v = corner["vdd"]
    lines = [f"* sicring start drift band pass, {label}", ".include header.spice", ".include netlist.spice",
             OPTIONS, START_OPTIONS, f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vpdb PDB 0 {v}", f"vctrl VCTRL 0 {V_MID}",
             "vrst RSTB 0 0"] + [f"vb{i} B{i} 0 0" for i in range(4)]
    lines += ring_blocks(work / "netlist.spice")
    lines += ["cl1 CLKP 0 160f", "cl2 CLKN 0 160f", "* start the ring", *ring_start(),
              ".control", "set filetype=binary"]
    for band in range(16):
        lines += ["reset"] + [f"alter vb{i} dc={v * bit}" for i, bit in enumerate(bits(band))]
        lines += ["save v(rp) v(rn)", f"tran 10p {T_BAND + 5e-12:.4e} 0 10p", f"write band_{band}.raw v(rp) v(rn)",
                  "destroy all"]
    lines += [".endc", ".end"]
    checked(work, "bands", "\n".join(lines) + "\n")
    result = []
    for band in range(16):
        raw = read_raw(work / f"band_{band}.raw")
        try:
            result.append(frequency(raw["time"], raw["v(rp)"] - raw["v(rn)"], T_BAND_FROM))
        except BenchError as error:
            raise BenchError(f"{label}, band {band}: {error}") from None
    return result


def window_frequencies(t, x, t_from):
    """The ring's frequency over consecutive windows of WINDOW cycles from t_from: (mid times, Hz)."""
    edges = crossings(t, x)
    edges = edges[edges >= t_from]
    count = (len(edges) - 1) // WINDOW
    if count < 4:
        raise BenchError(f"only {len(edges)} ring cycles after {t_from * 1e6:.2f} us")
    starts = edges[0:count * WINDOW:WINDOW]
    ends = edges[WINDOW:count * WINDOW + 1:WINDOW]
    return (starts + ends) / 2, WINDOW / (ends - starts)


def drift_pct(t, x, t_from):
    """Largest departure of the windowed frequency from its final value, in % of that value."""
    _, f = window_frequencies(t, x, t_from)
    return 100 * np.max(np.abs(f - f[-1])) / f[-1], f[-1]


def drift_netlist(path):
    """Every leaf block as a schematic: the decks place the VCO with its real loads, and the
    loads of its users (the pump's reference leg, the filter) come from their own cells."""
    return corners.netlist(path)


def run_corner(root, label, cases):
    corner = CORNERS[label]
    work = root / label
    work.mkdir(parents=True, exist_ok=True)
    corners.header(work / "header.spice", corner["process"], corner["temp"], corner["vdd"],
                   corner["res"], corner["cap"])
    drift_netlist(work / "netlist.spice")

    say(f"* {label}: band pass at VMID")
    f_bands = band_pass(work, label, corner)
    band = min(range(16), key=lambda b: abs(f_bands[b] - TARGET_HZ))
    other = band - 1 if band > 0 else band + 1
    say(f"* {label}: band {band} at {f_bands[band] / 1e6:.1f} MHz is nearest 1 GHz; "
        f"10 us runs from the operating point and from band {other}")

    # 25 steps a ring cycle, not the ring bench's 50: the figure is a change of frequency within
    # one run, and the step's own bias on the frequency is the same all through it.
    step = min(40e-12, 1 / (25 * max(f_bands[band], f_bands[other])))
    save = "v(rp) v(rn) " + " ".join(PROBES)
    results = {}

    def run_case(case, start):
        name = f"{case}"
        checked(work, name, deck(name, corner, work / "netlist.spice", start, band, T_RUN, step, save), minutes=180)
        raw = read_raw(work / f"{name}.raw")
        t, x = raw["time"], raw["v(rp)"] - raw["v(rn)"]
        t_from = T_SETTLE if case == "start" else T_SWITCH + T_SETTLE
        pct, f_end = drift_pct(t, x, t_from)
        mid, f = window_frequencies(t, x, t_from)
        trace = " ".join(f"{f[np.argmin(np.abs(mid - at))] / 1e6:.2f}"
                         for at in (t_from, 2e-6, 4e-6, 6e-6, 8e-6, mid[-1]))
        i_from = np.searchsorted(t, t_from)
        moves = " ".join(f"{p} {1e3 * (raw[p][-1] - raw[p][i_from]):+.2f} mV" for p in PROBES)
        say(f"* {label} {case}: band {band}, {f_end / 1e6:.2f} MHz at the end, drift {pct:.3f} %; "
            f"MHz at {t_from * 1e6:.2f}/2/4/6/8 us/end: {trace}; nodes from {t_from * 1e6:.2f} us to the end: {moves}")
        return pct

    # run both cases side by side; the shared slots bound the ngspice runs
    chosen = [(case, start) for case, start in (("start", band), ("switch", other)) if case in cases]
    with concurrent.futures.ThreadPoolExecutor(len(chosen)) as pool:
        futures = {case: pool.submit(run_case, case, start) for case, start in chosen}
        for case, future in futures.items():
            results[case] = future.result()
    return label, band, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(HERE.parent / "build" / "start_drift"), help="work folder")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cases", default="start,switch", help="start (from the operating point), switch (band switch at 1 us)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    root = Path(args.dir).resolve()
    labels = args.corners.split(",")
    cases = args.cases.split(",")
    unknown = [label for label in labels if label not in CORNERS] + [case for case in cases if case not in ("start", "switch")]
    if unknown:
        print(f"start drift failed: unknown corner or case {unknown}", file=sys.stderr)
        return 1

    global _slots
    _slots = threading.Semaphore(max(1, args.jobs))
    say(f"* start drift: {', '.join(labels)} in {root}, {max(1, args.jobs)} ngspice runs at once")
    worst, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(len(labels)) as pool:
        futures = {pool.submit(run_corner, root, label, cases): label for label in labels}
        for future in concurrent.futures.as_completed(futures):
            label = futures[future]
            try:
                _, band, results = future.result()
            except BenchError as error:
                say(f"* {label}: failed: {error}")
                failed.append(label)
                continue
            worst[label] = max(results.values())
            say(f"start_drift_pct[{label}] = {worst[label]:.3f} (band {band}; "
                + ", ".join(f"{case} {pct:.3f}" for case, pct in results.items()) + ")")
    if failed:
        print(f"start drift failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    value = max(worst.values())
    say(f"start_drift_pct = {value:.3f}")
    say(f"start drift {'within' if value <= LIMIT_PCT else 'over'} {LIMIT_PCT} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
