"""Charge pump and PFD, pulsed as in lock"""
import os
import re
from pathlib import Path

import numpy as np

from ring import V_HIGH, V_LOW, V_MID
from spice import BenchError, OPTIONS, bits, crossings, ngspice, read_raw

F_REF = 62.5e6
NET_WIDTH = 400e-12                # net UP or DN width of the pulsed cycles
EDGE = 100e-12                     # REF and DIV source edges
MAX_STEP = "100p"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Each (VCP, code) point runs from its own operating point: REF and DIV together for two
# cycles, REF leading DIV by NET_WIDTH for one, together for two more, DIV leading for one.
# The pump's dump follower takes a few cycles to recover from a net pulse, so each net cycle
# follows quiet ones, as it does in lock.
LEADS = (0.0, 0.0, NET_WIDTH, 0.0, 0.0, -NET_WIDTH)
BEFORE_UP, UP_LEADS, BEFORE_DN, DN_LEADS = 1, 2, 4, 5

# The charge of a cycle is read to a small fraction of a femtocoulomb: a tight time-step
# control in place of a small fixed step.
PULSE_OPTIONS = OPTIONS + " trtol=1"


def pump_codes(corner):
    """The pump's ports and its number of code bits, from the cp subcircuit in the netlist."""
    text = corner.netlist.read_text()
    ports = re.findall(r"(?im)^\.subckt\s+cp\s+(.*)$", text)
    if not ports:
        raise BenchError(f"{corner.netlist} holds no cp subcircuit")
    names = ports[0].split()
    code_bits = [p for p in names if re.fullmatch(r"P\d", p, re.I)]
    if not code_bits or [p.upper() for p in code_bits] != [f"P{i}" for i in range(len(code_bits))]:
        raise BenchError(f"the cp subcircuit's code ports are not P0..Pn: {names}")
    return names, len(code_bits)


def nominal_current(code, count):
    """The pump's design current for a code: 25 uA x 2^code with two code bits,
    5 uA x (4 + code) with four."""
    if count == 2:
        return 25e-6 * 2 ** code
    if count == 4:
        return 5e-6 * (4 + code)
    raise BenchError(f"no design current known for a pump with {count} code bits")


def kit_cell(name):
    """A kit standard cell's subcircuit, read from the kit's SPICE library."""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"no kit cell library at {path} (is PDK_ROOT set?)")
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", path.read_text())
    if not found:
        raise BenchError(f"{name} is not in the kit's cell library")
    return found.group(0)


def pump_circuit(corner, ports, loads=("IBVCO", "IBDIV", "IBBUF")):
    """The bias block and the pump, with the bias outputs named in `loads` held at a diode's
    level; the caller drives UP, UPB, DN, DNB, the code bits P0.. and VCP."""
    v = corner.vdd
    pins = {"VDD": "VDD", "VSS": "0", "HOLD": "HOLD", "IREF": "IBCP", "VMID": "VMID", "VCP": "VCP"}
    call = " ".join(pins.get(p.upper(), p.upper()) for p in ports)
    return [f"vdd VDD 0 {v}", f"vpdb PDB 0 {v}", "vhold HOLD 0 0",
            "xbias VDD 0 PDB IBVCO IBDIV IBBUF IBCP VMID bias"] + [
            f"vl{k} {net} 0 0.7" for k, net in enumerate(loads)] + [f"xcp {call} cp"]


def pfd_circuit():
    """REF and DIV through kit clock buffers into the PFD; the caller drives REFS and DIVS."""
    return [f"xbref REFS 0 0 VDD VDD REF {CLOCK_BUFFER}", f"xbdiv DIVS 0 0 VDD VDD DIV {CLOCK_BUFFER}",
            "xpfd VDD 0 REF DIV HOLD UP UPB DN DNB pfd"]


def plan():
    """REF and DIV rising edges of one point, and its stop time."""
    period = 1 / F_REF
    ref = period / 2 + period * np.arange(len(LEADS))
    return ref, ref + np.array(LEADS), ref[-1] + period * 0.9


def clock_source(name, node, edges, v):
    """A 50 % clock from rising edges (one a period) with EDGE-long (10 to 90 %) tanh edges, as
    a behavioural source: a PWL source's breakpoints make ngspice take first-order steps, and
    the charge read from the pump's current then depends on where they fall."""
    period = 1 / F_REF
    rise = EDGE / 2.2
    terms = [f"(tanh((time - {e:.6e}) / {rise:.4e}) - tanh((time - {e + period / 2:.6e}) / {rise:.4e}))"
             for e in edges]
    return f"{name} {node} 0 V = {v / 2} * (" + " + ".join(terms) + ")"


SAVED = ("v(up)", "v(dn)", "v(ref)", "v(div)", "v(xpfd.qu)", "v(xpfd.qd)", "i(vcp)")


def pulsed_deck(corner, points, tag):
    """One session, one run from its own operating point for each (vcp, code) point."""
    ports, count = pump_codes(corner)
    v = corner.vdd
    ref, div, t_stop = plan()
    lines = [f"* sicring pump and PFD pulsed {tag}, corner {corner.name}", corner.includes(), PULSE_OPTIONS,
             kit_cell(CLOCK_BUFFER)]
    lines += pump_circuit(corner, ports)
    lines += pfd_circuit()
    lines += [clock_source("brefs", "REFS", ref, v), clock_source("bdivs", "DIVS", div, v), f"vcp VCP 0 {V_MID}"]
    lines += [f"vp{b} P{b} 0 0" for b in range(count)]
    saved = " ".join(SAVED)
    lines += [".control", "set filetype=binary"]
    for k, (vcp, code) in enumerate(points):
        lines += ["reset", f"alter vcp dc={vcp}"]
        lines += [f"alter vp{b} dc={v * bit}" for b, bit in enumerate(bits(code, count))]
        lines += [f"save {saved}", f"tran 10p {t_stop:.6e} 0 {MAX_STEP}", f"write {tag}_{k}.raw {saved}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ref, count


def pulse_widths(t, x, level, t0, t1):
    """(rise, fall) of the one pulse of x above level inside [t0, t1]; raise if not exactly one."""
    rises = crossings(t, x, level)
    falls = crossings(t, x, level, rising=False)
    rises, falls = rises[(rises > t0) & (rises < t1)], falls[(falls > t0) & (falls < t1)]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise BenchError(f"expected one pulse between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns, "
                         f"found {len(rises)} rising and {len(falls)} falling edges")
    return rises[0], falls[0]


def charge(t, i, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise BenchError("a charge window holds no points")
    return np.trapezoid(i[sel], t[sel])


def slew_at(t, x, level, t0, t1, rising=True):
    """dx/dt where x crosses the level inside [t0, t1]."""
    x = np.asarray(x) - level
    sel = np.nonzero((t[:-1] >= t0) & (t[:-1] <= t1)
                     & ((x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0)))[0]
    if not len(sel):
        raise BenchError("no edge to read a slew from")
    k = sel[0]
    return abs((x[k + 1] - x[k]) / (t[k + 1] - t[k]))


def measure_pump(corner, codes_edges=None, codes_mid=None, tag="pump"):
    """The pump as the loop uses it: for every code at VMID and the given codes at the window
    edges, the effective up and down currents (charge difference over net width), pulsed through
    the real PFD. Returns (pump section, PFD reset width, PFD slews, spread figures)."""
    ports, count = pump_codes(corner)
    codes = list(range(2 ** count)) if codes_mid is None else list(codes_mid)
    edges = codes if codes_edges is None else sorted(set(codes_edges))
    if any(c not in codes for c in edges):
        raise BenchError(f"codes {edges} are not all codes of a {count}-bit pump")
    points = [(V_MID, c) for c in codes] + [(vcp, c) for vcp in (V_LOW, V_HIGH) for c in edges]
    deck, ref, count = pulsed_deck(corner, points, tag)
    ngspice(corner.work, tag, deck)
    half = corner.vdd / 2
    period = 1 / F_REF

    pump, resets, spread = {}, [], []
    slews = None
    for k, (vcp, code) in enumerate(points):
        raw = read_raw(corner.work / f"{tag}_{k}.raw")
        t, i = raw["time"], raw["i(vcp)"]
        cycles = {}
        for j in (BEFORE_UP, UP_LEADS, BEFORE_DN, DN_LEADS):
            t0, t1 = ref[j] - period / 4, ref[j] + 3 * period / 4
            up = pulse_widths(t, raw["v(up)"], half, t0, t1)
            dn = pulse_widths(t, raw["v(dn)"], half, t0, t1)
            cycles[j] = (charge(t, i, t0, t1), up[1] - up[0], dn[1] - dn[0], up, dn)
        # Solve for both currents: a net pulse also moves the other side's reset a little.
        wider = np.array([[cycles[UP_LEADS][1] - cycles[BEFORE_UP][1], cycles[UP_LEADS][2] - cycles[BEFORE_UP][2]],
                          [cycles[DN_LEADS][1] - cycles[BEFORE_DN][1], cycles[DN_LEADS][2] - cycles[BEFORE_DN][2]]])
        if wider[0, 0] < NET_WIDTH / 2 or wider[1, 1] < NET_WIDTH / 2:
            raise BenchError(f"code {code} at {vcp} V: the net width did not reach the pump "
                             f"({wider[0, 0] * 1e12:.0f}, {wider[1, 1] * 1e12:.0f} ps)")
        more = np.array([cycles[UP_LEADS][0] - cycles[BEFORE_UP][0], cycles[DN_LEADS][0] - cycles[BEFORE_DN][0]])
        up_a, dn_a = np.linalg.solve(wider * np.array([1.0, -1.0]), more)
        up_a, dn_a = float(up_a), float(dn_a)
        entry = pump.setdefault(str(code), {})
        if vcp == V_MID:
            entry.update(up_a=up_a, dn_a=dn_a)
            up, dn = cycles[BEFORE_UP][3], cycles[BEFORE_UP][4]
            resets.append((up[1] + dn[1]) / 2 - max(up[0], dn[0]))
            if slews is None:
                r = ref[BEFORE_UP]
                slews = {name: slew_at(t, raw[f"v({name})"], half, r - period / 4, r + period / 4)
                         for name in ("ref", "xpfd.qu", "up", "div", "xpfd.qd", "dn")}
        else:
            entry.setdefault("window", {})[f"{vcp:.2f}"] = {"up_a": up_a, "dn_a": dn_a}
        nominal = nominal_current(code, count)
        spread.append(dict(code=code, vcp=vcp, up=up_a, dn=dn_a,
                           mismatch=abs(up_a - dn_a) / ((up_a + dn_a) / 2),
                           nominal=max(abs(up_a / nominal - 1), abs(dn_a / nominal - 1))))
    reset = float(np.mean(resets))
    if not 20e-12 < reset < period / 4:
        raise BenchError(f"PFD reset pulse of {reset * 1e12:.0f} ps")
    return pump, reset, slews, spread
