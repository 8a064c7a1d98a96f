#!/usr/bin/env python3
"""sicring benches: the script behind the sign-off's command benches `ring` and `loop`.

    python3 benches/run.py ring     the VCO with its real loads: 16 bands at the window edges
                                    and VMID, drift, divider check; range, overlap, search
                                    margin, gain, current
    python3 benches/run.py loop     what the loop needs at this corner (bands at VMID, the
                                    gain of the band the search picks, the pump current),
                                    then the whole transistor loop from that band until lock;
                                    lock time, power, reference spur

Inside `signoff run` / `signoff sim` the corner comes from $SIGNOFF_HEADER (models, .temp,
.param vdd), the circuit from $SIGNOFF_NETLIST (the listed leaf blocks) and ip/sicring.spice
(the parent), and every file is written in $SIGNOFF_DIR. For hand runs the same can be given
as --header, --netlist and --dir. Figures are printed as "name = number". Any simulation that
fails, any measure that finds nothing and a loop that does not lock end the run with exit 1:
no figure comes from a run that failed. Benches share no results and write no cache.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The control window (architecture, control window) and the range plan.
V_LOW, V_MID, V_HIGH = 0.40, 0.70, 1.00
TARGET_MHZ = (800.0, 1000.0)
N_DIV = 16
COUNT_WINDOW = 64                      # reference cycles a band-search count runs over
ONE_COUNT = 1.0 / COUNT_WINDOW         # one count of 64, as a share of the target
F_REF_LOOP = 62.5e6                    # the transistor loop runs at 62.5 MHz (1.0 GHz out)
TEMPS = (-40.0, 125.0)                 # temperature and supply extremes of the specification
SUPPLIES = (1.71, 1.89)

# Pump code (25 uA * 2^code) for each band, taking out the ring gain's change across bands
# (architecture, loop gain over corners). The control logic carries the same table.
PUMP_CODE = [3, 3, 3, 3, 2, 2, 2, 2, 2, 2, 1, 1, 1, 1, 1, 1]

# Loop bench timing: HOLD high for the start, then the loop runs until the end.
T_HOLD = 80e-9
T_LOOP = 3.0e-6
LOCK_TOL = 0.01                        # of a reference period
LOCK_CYCLES = 32

# Ring runs: the kicked ring is settled after about three cycles; frequency is measured
# over the cycles after T_START. A first pass at VMID sets each band's run length.
T_START = 3e-9
T_FIRST = 30e-9
RING_CYCLES = 12
DIV_CYCLES = 2.5 * N_DIV + 4         # the first divided edge, then two whole periods


class BenchError(Exception):
    """A simulation failed or a measure found nothing: no figure may come from this run."""


# --------------------------------------------------------------------------- ngspice

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


def ngspice(work, name, deck, minutes=40):
    """Run one deck in batch mode in the work folder and return its log; raise on any error."""
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice {name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def read_raw(path):
    """Read an ngspice binary raw file (real data, one plot) into {vector name: array}."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    if not body:
        raise BenchError(f"{path} is not a binary raw file")
    lines = head.decode("latin-1").splitlines()
    nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + i].split()[1].lower() for i in range(nvars)]
    values = np.frombuffer(body[:8 * nvars * npts], dtype="<f8").reshape(npts, nvars)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses the level (rising or falling), linearly interpolated."""
    x = np.asarray(x) - level
    if rising:
        idx = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        idx = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def frequency(t, x, t_from):
    """Mean frequency of x's rising zero crossings after t_from; raise if too few."""
    edges = crossings(t, x)
    edges = edges[edges >= t_from]
    if len(edges) < 6:
        raise BenchError(f"the ring made {len(edges)} cycles after {t_from * 1e9:.0f} ns: it does not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def swing(t, x, t_stop):
    """Peak differential amplitude, half the peak-to-peak of x over the run's last half."""
    late = x[t >= t_stop / 2]
    if len(late) < 2:
        raise BenchError("a swing window holds no points")
    return (late.max() - late.min()) / 2


def time_average(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1] on the simulator's uneven grid."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise BenchError("an average window holds no points")
    return np.trapezoid(x[sel], t[sel]) / (t[sel][-1] - t[sel][0])


# --------------------------------------------------------------------------- the corner

class Corner:
    """Where the models, the circuit and the work folder come from."""

    def __init__(self, args):
        env = os.environ
        self.header = Path(args.header or env.get("SIGNOFF_HEADER", ""))
        self.netlist = Path(args.netlist or env.get("SIGNOFF_NETLIST", ""))
        self.work = Path(args.dir or env.get("SIGNOFF_DIR", "")).resolve()
        for label, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise BenchError(f"no {label} file: give --{label} or run under signoff ($SIGNOFF_{label.upper()})")
        self.work.mkdir(parents=True, exist_ok=True)
        text = self.header.read_text()
        vdd = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)", text)
        temp = re.findall(r"(?im)^\.temp\s+([\d.eE+-]+)", text)
        if not vdd or not temp:
            raise BenchError(f"{self.header} sets no vdd or no temperature")
        self.vdd, self.temp = float(vdd[-1]), float(temp[-1])
        self.name = env.get("SIGNOFF_CORNER", args.corner or "hand")

    def includes(self, parent=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if parent:
            lines.append(f".include {ROOT / 'ip' / 'sicring.spice'}")
        return "\n".join(lines)


# Every deck solves its operating point by source stepping, as the supplies come up, and not
# by gmin stepping: a DC solve of the bias block with its loads can otherwise land on a wrong
# state (VMID near VDD, the mirrors far on); see notes/bench-bias-operating-point.md.
OPTIONS = ".options method=trap klu bypass=1 noopiter gminsteps=0"


def bits(code, count=4):
    return [(code >> i) & 1 for i in range(count)]


# --------------------------------------------------------------------------- ring decks

def ring_deck(corner, points, tag, divide):
    """One ngspice session: the VCO with its real loads (divider, output buffer), fed by the
    bias block, swept over points = [(band, vctrl, temp, vdd, t_stop, f_est, divide)], one raw
    file each. With `divide` the divider runs (released from reset at 2 ns); without, it is
    held in reset, and its input stage loads the ring all the same."""
    v = corner.vdd
    rst = f"PULSE(0 {v} 2n 50p 50p 1 2)" if divide else "0"
    lines = [f"* sicring ring bench {tag}, corner {corner.name}", corner.includes(),
             OPTIONS,
             f"vdd VDD 0 {v}", f"vddv VDDV 0 {v}", f"vpdb PDB 0 {v}",
             f"vctrl VCTRL 0 {V_MID}", f"vrst RSTB 0 {rst}"]
    lines += [f"vb{i} B{i} 0 0" for i in range(4)]
    lines += ["xbias VDD 0 PDB IBVCO IBDIV IBBUF IBCP VMID bias",
              "vcp IBCP 0 0.6",
              "xvco VDDV 0 VCTRL VMID IBVCO B0 B1 B2 B3 RP RN vco",
              "xdiv VDD 0 RP RN IBDIV RSTB DIV div16",
              "xbuf VDD 0 RP RN IBBUF CLKP CLKN buf",
              "* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* a start kick: the operating point is the ring's balanced state",
              "ikick RP 0 PULSE(0 100u 0.2n 50p 50p 0.3n 1)",
              ".control", "set filetype=binary"]
    for i, (band, vctrl, temp, vdd, t_stop, f_est, _) in enumerate(points):
        lines.append("reset")                          # each point from its own operating point
        step = min(20e-12, 1 / (50 * f_est))          # 50 steps a cycle at the fastest expected
        # ngspice can end a run whose stop time is a whole number of steps on a step of 1e-23
        # ("timestep too small"): stop half a step later.
        t_stop = (math.ceil(t_stop / step) + 0.5) * step
        lines += [f"alter vb{b} dc={vdd if bit else 0}" for b, bit in enumerate(bits(band))]
        lines += [f"alter vctrl dc={vctrl}", f"alter vdd dc={vdd}", f"alter vddv dc={vdd}",
                  f"alter vpdb dc={vdd}", f"option temp={temp}",
                  "save v(rp) v(rn) v(div) i(vddv)",
                  f"tran {step:.3e} {t_stop:.4e} 0 {step:.3e}",
                  f"write {tag}_{i}.raw v(rp) v(rn) v(div) i(vddv)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ring_points(corner, points, tag):
    """Simulate the points; return one dict a point: band, vctrl, temp, vdd, f (Hz), i_vco (A),
    and the waveforms t, x (RP - RN) and div."""
    divide = {p[6] for p in points}
    if len(divide) != 1:
        raise BenchError("a ring session either divides at every point or at none")
    ngspice(corner.work, tag, ring_deck(corner, points, tag, divide.pop()))
    results = []
    for i, (band, vctrl, temp, vdd, t_stop, f_est, divide) in enumerate(points):
        raw = read_raw(corner.work / f"{tag}_{i}.raw")
        t, x = raw["time"], raw["v(rp)"] - raw["v(rn)"]
        where = f"band {band}, VCTRL {vctrl:.2f} V, {temp:g} C, {vdd:g} V"
        try:
            f = frequency(t, x, t_from=T_START)
        except BenchError as error:
            raise BenchError(f"{where}: {error}") from None
        i_vco = -time_average(t, raw["i(vddv)"], T_START, t_stop)
        results.append(dict(band=band, vctrl=vctrl, temp=temp, vdd=vdd, f=f, i_vco=i_vco,
                            swing=swing(t, x, t_stop), t=t, x=x, div=raw["v(div)"]))
    return results


def ring_point(band, vctrl, temp, vdd, f_est, cycles=RING_CYCLES, divide=False):
    """A point whose run lasts the start plus `cycles` periods at the frequency f_est (Hz),
    which must not be above the ring's own there."""
    return (band, vctrl, temp, vdd, T_START + cycles / f_est, f_est, divide)


def divider_misses(point, vdd):
    """1 if the divided clock is not the ring's frequency over 16 in this run, else 0.
    Every complete DIV period after the first must span exactly 16 ring cycles."""
    t, x, div = point["t"], point["x"], point["div"]
    ring = crossings(t, x)
    edges = crossings(t, div, level=vdd / 2)
    if len(edges) < 3:
        return 1
    for a, b in zip(edges[1:-1], edges[2:]):
        if np.count_nonzero((ring >= a) & (ring < b)) != N_DIV:
            return 1
    return 0


# --------------------------------------------------------------------------- range figures

def overlap_min_pct(f_lo, f_hi):
    """Least overlap of adjacent bands as a share of the lower band's span, in %."""
    return min(100 * (f_hi[k] - f_lo[k + 1]) / (f_hi[k] - f_lo[k]) for k in range(len(f_lo) - 1))


def served(f_mid, k, target=TARGET_MHZ):
    """The targets that the search ends on band k for: those nearer its count than its
    neighbours' (between the midpoints), clipped to the range; None if there are none."""
    lo = (f_mid[k - 1] + f_mid[k]) / 2 if k > 0 else -math.inf
    hi = (f_mid[k] + f_mid[k + 1]) / 2 if k < len(f_mid) - 1 else math.inf
    lo, hi = max(lo, target[0]), min(hi, target[1])
    return (lo, hi) if lo <= hi else None


def used_bands(f_mid, target=TARGET_MHZ):
    """Bands the search can end on for some target of the range."""
    return [k for k in range(len(f_mid)) if served(f_mid, k, target)]


def search_margins(f_lo, f_mid, f_hi, slow, fast, target=TARGET_MHZ):
    """Reach margin of each band the search can pick for a target in the range, in %.

    From VMID band k must reach, each way inside the window, the farthest target it serves
    plus one count, plus the frequency drift at fixed band and VCTRL over temperature and
    supply after lock (`slow`: how much the band can slow down, `fast`: how much it can speed
    up, as shares). Returns {band: margin}.
    """
    margins = {}
    for k in used_bands(f_mid, target):
        (lo, hi), f0 = served(f_mid, k, target), f_mid[k]
        need_up = hi / f0 - 1 + ONE_COUNT + slow[k]
        need_down = 1 - lo / f0 + ONE_COUNT + fast[k]
        reach_up = f_hi[k] / f0 - 1
        reach_down = 1 - f_lo[k] / f0
        margins[k] = 100 * min(reach_up - need_up, reach_down - need_down)
    if not margins:
        raise BenchError("no band can serve any target of the range")
    return margins


def bench_ring(corner):
    v, temp = corner.vdd, corner.temp
    # Pass 1: every band at VMID; its frequency sets the length of every later run.
    first = run_ring_points(corner, [ring_point(b, V_MID, temp, v, RING_CYCLES / (T_FIRST - T_START))
                                     for b in range(16)], "mid")
    f_mid = [p["f"] / 1e6 for p in first]
    used = used_bands(f_mid)
    # Pass 2: the window edges of every band; the drift of the bands in use at VMID to the
    # other temperature and supply extremes; the divider check at every band with VCTRL at
    # VDD (each band's fastest point), band 0 at 0 V and 0.40 V, band 15 at 1.00 V.
    others = [(t1, v1) for t1 in TEMPS for v1 in SUPPLIES if (t1, v1) != (temp, v)]
    near = sorted({k for b in used for k in (b - 1, b, b + 1) if 0 <= k < 16})
    hz = [f * 1e6 for f in f_mid]
    points = [ring_point(b, V_LOW, temp, v, 0.7 * hz[b]) for b in range(16)]
    points += [ring_point(b, V_HIGH, temp, v, hz[b]) for b in range(16)]
    points += [ring_point(b, V_MID, t1, v1, 0.7 * hz[b]) for (t1, v1) in others for b in near]
    checks = [ring_point(b, v, temp, v, hz[b], DIV_CYCLES, True) for b in range(16)]
    checks += [ring_point(0, vc, temp, v, f, DIV_CYCLES, True)
               for vc, f in ((0.0, 0.4 * hz[0]), (V_LOW, 0.7 * hz[0]))]
    checks += [ring_point(15, V_HIGH, temp, v, hz[15], DIV_CYCLES, True)]
    tune = run_ring_points(corner, points, "edges")
    div = run_ring_points(corner, checks, "divider")
    f = {(p["band"], p["vctrl"], p["temp"], p["vdd"]): p["f"] / 1e6 for p in tune}
    f_lo = [f[(b, V_LOW, temp, v)] for b in range(16)]
    f_hi = [f[(b, V_HIGH, temp, v)] for b in range(16)]
    slow = [max([0.0] + [1 - f[(b, V_MID, t1, v1)] / f_mid[b] for t1, v1 in others]) if b in near else 0.0
            for b in range(16)]
    fast = [max([0.0] + [f[(b, V_MID, t1, v1)] / f_mid[b] - 1 for t1, v1 in others]) if b in near else 0.0
            for b in range(16)]
    margins = search_margins(f_lo, f_mid, f_hi, slow, fast)
    margins_no_drift = search_margins(f_lo, f_mid, f_hi, [0.0] * 16, [0.0] * 16)
    kvco = [(f_hi[b] - f_lo[b]) / (V_HIGH - V_LOW) for b in used]
    at_1ghz = min(range(16), key=lambda b: abs(f_mid[b] - 1000))
    misses = [(p["band"], p["vctrl"]) for p in div if divider_misses(p, v)]
    f_rail = max(p["f"] for p in div) / 1e6

    (corner.work / "tuning.csv").write_text(
        "band,f_low_mhz,f_mid_mhz,f_high_mhz,slow_pct,fast_pct\n" + "".join(
            f"{b},{f_lo[b]:.2f},{f_mid[b]:.2f},{f_hi[b]:.2f},{100 * slow[b]:.2f},{100 * fast[b]:.2f}\n" for b in range(16)))
    for b in range(16):
        print(f"* band {b:2d}: {f_lo[b]:7.1f} {f_mid[b]:7.1f} {f_hi[b]:7.1f} MHz at 0.40/0.70/1.00 V"
              + (f", drift -{100 * slow[b]:.1f}/+{100 * fast[b]:.1f} %" if b in near else "")
              + (f", margin {margins[b]:.2f} %" if b in margins else ""))
    for p in div:
        print(f"* divider at band {p['band']}, VCTRL {p['vctrl']:.2f} V: ring {p['f'] / 1e6:.1f} MHz, "
              + ("missed" if (p["band"], p["vctrl"]) in misses else "divides by 16"))
    print(f"f_low_mhz = {f_lo[0]:.3f}")
    print(f"f_high_mhz = {f_hi[15]:.3f}")
    print(f"overlap_min_pct = {overlap_min_pct(f_lo, f_hi):.3f}")
    print(f"search_margin_pct = {min(margins.values()):.3f}")
    print(f"search_margin_no_drift_pct = {min(margins_no_drift.values()):.3f}")
    print(f"drift_max_pct = {100 * max(max(slow[b], fast[b]) for b in used):.3f}")
    print(f"swing_min_v = {min(p['swing'] for p in first + tune):.4f}")
    print(f"bands_used = {len(used)}")
    print(f"kvco_min_mhz_v = {min(kvco):.2f}")
    print(f"kvco_max_mhz_v = {max(kvco):.2f}")
    print(f"i_vco_ma = {1e3 * first[at_1ghz]['i_vco']:.4f}")
    print(f"f_fastest_mhz = {f_rail:.2f}")
    print(f"div_errors = {len(misses)}")


# --------------------------------------------------------------------------- pump

def pump_deck(corner, code):
    v = corner.vdd
    lines = [f"* sicring pump current, corner {corner.name}", corner.includes(), OPTIONS, f"vdd VDD 0 {v}",
             f"vpdb PDB 0 {v}", "xbias VDD 0 PDB IBVCO IBDIV IBBUF IBCP VMID bias",
             "vl1 IBVCO 0 0.7", "vl2 IBDIV 0 0.7", "vl3 IBBUF 0 0.7",
             f"vup UP 0 {v}", "vupb UPB 0 0", "vdn DN 0 0", f"vdnb DNB 0 {v}",
             f"vp0 P0 0 {v if code & 1 else 0}", f"vp1 P1 0 {v if code & 2 else 0}", "vhold HOLD 0 0",
             "xcp VDD 0 UP UPB DN DNB P0 P1 HOLD IBCP VMID VCP cp",
             f"vcp VCP 0 {V_MID}",
             ".control", "op", "let iup = i(vcp)", "print iup",
             f"alter vup dc=0", f"alter vupb dc={v}", f"alter vdn dc={v}", "alter vdnb dc=0",
             "op", "let idn = -i(vcp)", "print idn", "print v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(corner, code):
    text = ngspice(corner.work, "pump", pump_deck(corner, code))
    got = dict(re.findall(r"(?m)^(iup|idn|v\(vmid\))\s*=\s*(\S+)", text))
    if len(got) != 3:
        raise BenchError(f"the pump run printed {sorted(got)}, not iup, idn and v(vmid)")
    return float(got["iup"]), float(got["idn"]), float(got["v(vmid)"])


# --------------------------------------------------------------------------- loop

def loop_deck(corner, band, code, t_ref, t_stop, tag):
    """The whole transistor loop: HOLD high until T_HOLD (VCTRL tied to VMID, pump steered
    away), then closed. REF's first rising edge at t_ref, period 1/F_REF_LOOP."""
    v = corner.vdd
    period = 1 / F_REF_LOOP
    ref = (f"vref REF 0 PULSE(0 {v} {t_ref:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
           if t_ref is not None else "vref REF 0 0")
    lines = [f"* sicring transistor loop {tag}, corner {corner.name}", corner.includes(parent=True),
             OPTIONS, f"vdd VDD 0 {v}", ref, f"vpdb PDB 0 {v}",
             f"vrst DIV_RSTB 0 PULSE(0 {v} 1n 50p 50p 1 2)",
             f"vhold HOLD 0 PWL(0 {v} {T_HOLD:.4e} {v} {T_HOLD + 100e-12:.4e} 0)"]
    lines += [f"vb{i} B{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(band))]
    lines += [f"vp{i} P{i} 0 {v if bit else 0}" for i, bit in enumerate(bits(code, 2))]
    lines += ["xtop VDD 0 REF PDB DIV_RSTB HOLD B0 B1 B2 B3 P0 P1 CLKP CLKN DIV VCTRL sicring",
              "* the lanes: four 40 fF serializer inputs per side",
              "cl1 CLKP 0 160f", "cl2 CLKN 0 160f",
              "* a start kick: the operating point is the ring's balanced state",
              "ikick xtop.rp 0 PULSE(0 100u 0.2n 50p 50p 0.3n 1)",
              ".control", "set filetype=binary", "save v(ref) v(div) v(vctrl) i(vdd)",
              f"tran 20p {t_stop:.4e} 0 20p",
              f"write {tag}.raw v(ref) v(div) v(vctrl) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_errors(t, ref, div, vdd, t_start, period):
    """Each REF rising edge after t_start with the DIV rising edge nearest it: DIV minus REF,
    in seconds, within half a period either way."""
    r = crossings(t, ref, vdd / 2)
    d = crossings(t, div, vdd / 2)
    r = r[(r >= t_start) & (r <= d[-1] if len(d) else False)]
    if len(r) < 2 * LOCK_CYCLES:
        raise BenchError(f"only {len(r)} reference cycles after the loop closed")
    nearest = d[np.clip(np.searchsorted(d, r), 1, len(d) - 1) - 1]
    after = d[np.clip(np.searchsorted(d, r), 0, len(d) - 1)]
    pick = np.where(np.abs(after - r) < np.abs(nearest - r), after, nearest)
    return r, pick - r


def lock_time(t_ref, err, period):
    """Time of the first of LOCK_CYCLES cycles in a row whose phase stays within LOCK_TOL of a
    period of the settled phase (the mean of the last LOCK_CYCLES cycles); None if never."""
    settled = err[-LOCK_CYCLES:].mean()
    inside = np.abs(err - settled) <= LOCK_TOL * period
    run = 0
    for k, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == LOCK_CYCLES:
            start = k - LOCK_CYCLES + 1
            # The settled value's own window must not be the only locked stretch.
            if start + LOCK_CYCLES > len(err) - LOCK_CYCLES:
                return None, settled
            return t_ref[start], settled
    return None, settled


def spur_dbc(t, vctrl, t0, t1, f_ref, kvco_hz_v):
    """Reference spur from the control line's ripple at f_ref: narrow-band FM, J1/J0 ~ beta/2."""
    grid = np.linspace(t0, t1, int(round((t1 - t0) * f_ref)) * 64, endpoint=False)
    x = np.interp(grid, t, vctrl)
    amp = 2 * abs(np.mean((x - x.mean()) * np.exp(-2j * np.pi * f_ref * grid)))
    beta = kvco_hz_v * amp / f_ref
    return 20 * math.log10(max(beta / 2, 1e-12)), amp


def bench_loop(corner):
    v, temp = corner.vdd, corner.temp
    period = 1 / F_REF_LOOP
    target = N_DIV * F_REF_LOOP
    # What the search would pick: the band whose frequency at VMID is nearest the target.
    bands = run_ring_points(corner, [ring_point(b, V_MID, temp, v, RING_CYCLES / (T_FIRST - T_START))
                                     for b in range(16)], "bands")
    band = min(range(16), key=lambda b: abs(bands[b]["f"] - target))
    # Its gain at three points of the window.
    pts = run_ring_points(corner, [ring_point(band, V_LOW, temp, v, 0.7 * bands[band]["f"]),
                                   ring_point(band, V_HIGH, temp, v, bands[band]["f"])], "gain")
    f3 = {V_LOW: pts[0]["f"], V_MID: bands[band]["f"], V_HIGH: pts[1]["f"]}
    code = PUMP_CODE[band]
    i_up, i_dn, vmid = measure_pump(corner, code)

    # Where DIV's edges fall once the loop closes, from the same circuit with REF held low.
    ngspice(corner.work, "align", loop_deck(corner, band, code, None, T_HOLD + 3 * period + 10e-12, "align"))
    raw = read_raw(corner.work / "align.raw")
    d = crossings(raw["time"], raw["v(div)"], v / 2)
    d = d[d > T_HOLD + period / 8 + 1e-9]
    if not len(d):
        raise BenchError("no divided clock after HOLD falls in the alignment run")
    first = d[0] - period / 8            # REF leads DIV by an eighth of a period
    t_ref = first - period * math.floor((first - 2e-9) / period)

    t_stop = T_HOLD + T_LOOP + 10e-12          # half a 20 ps step past a whole number of steps
    ngspice(corner.work, "loop", loop_deck(corner, band, code, t_ref, t_stop, "loop"), minutes=45)
    raw = read_raw(corner.work / "loop.raw")
    t = raw["time"]
    t_r, err = phase_errors(t, raw["v(ref)"], raw["v(div)"], v, T_HOLD, period)
    locked_at, settled = lock_time(t_r, err, period)
    np.savetxt(corner.work / "phase.csv", np.column_stack([t_r, err]), delimiter=",",
               header="ref_edge_s,div_minus_ref_s", comments="")
    keep = np.linspace(0, t_stop, 4000)
    np.savetxt(corner.work / "vctrl.csv", np.column_stack([keep, np.interp(keep, t, raw["v(vctrl)"])]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    if locked_at is None:
        raise BenchError(f"the loop did not lock in {T_LOOP * 1e6:.1f} us (band {band}, pump code {code}); "
                         f"last phase error {err[-1] * 1e12:.0f} ps, see {corner.work}/phase.csv")
    t0, t1 = t_r[-LOCK_CYCLES], t_r[-1]
    power = v * -time_average(t, raw["i(vdd)"], t0, t1)
    vctrl_locked = time_average(t, raw["v(vctrl)"], t0, t1)
    # The gain at the locked control voltage, from the two measured points around it.
    lo, hi = (V_LOW, V_MID) if vctrl_locked < V_MID else (V_MID, V_HIGH)
    kvco = (f3[hi] - f3[lo]) / (hi - lo)
    spur, ripple = spur_dbc(t, raw["v(vctrl)"], t0, t1, F_REF_LOOP, kvco)
    print(f"* band {band}, pump code {code}: f at 0.40/0.70/1.00 V = "
          + "/".join(f"{f3[k] / 1e6:.1f}" for k in (V_LOW, V_MID, V_HIGH)) + " MHz")
    print(f"* pump up {i_up * 1e6:.2f} uA, down {i_dn * 1e6:.2f} uA; VMID {vmid:.4f} V")
    print(f"* locked VCTRL {vctrl_locked:.4f} V, settled phase {settled * 1e12:.1f} ps, ripple {ripple * 1e3:.3f} mV at 62.5 MHz")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_up_ua = {i_up * 1e6:.3f}")
    print(f"icp_dn_ua = {i_dn * 1e6:.3f}")
    print(f"vctrl_locked_v = {vctrl_locked:.4f}")
    print(f"lock_us = {(locked_at - T_HOLD) * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"spur_dbc = {spur:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["ring", "loop"])
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="leaf blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="a name for hand runs")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args)
        {"ring": bench_ring, "loop": bench_loop}[args.bench](corner)
    except BenchError as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
