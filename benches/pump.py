"""Charge pump and PFD, pulsed as in lock, into the loop filter"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from blocks import place
from noise import NOISE_OPTIONS, NOISE_SWEEP, device_totals, edge_jitter, node_name, total_noise
from ring import V_HIGH, V_LOW, V_MID
from spice import BenchError, OPTIONS, bits, crossings, ngspice, read_raw

F_REF = 62.5e6
NET_WIDTH = 400e-12                # net UP or DN width of the pulsed cycles
EDGE = 100e-12                     # REF and DIV source edges
MAX_STEP = "100p"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WINDOW = (V_LOW, V_MID, V_HIGH)

# Each (VCP, code) point runs from its own operating point: REF and DIV together for two
# cycles, REF leading DIV by NET_WIDTH for one, together for two more, DIV leading for one.
# Each net cycle follows quiet ones, as it does in lock. The second quiet cycle is the
# zero-width one that is read.
LEADS = (0.0, 0.0, NET_WIDTH, 0.0, 0.0, -NET_WIDTH)
BEFORE_UP, UP_LEADS, BEFORE_DN, DN_LEADS = 1, 2, 4, 5
REST_BEFORE_EDGE = 1e-9            # a steered node is read at rest this long before its net cycle

# The charge of a cycle is read to a small fraction of a femtocoulomb: a tight time-step
# control in place of a small fixed step.
PULSE_OPTIONS = OPTIONS + " trtol=1"

# The PFD's noise deck solves by gmin stepping, where source stepping fails on its
# flip-flops; the deck checks that the bias block came to its own state
# (notes/bench-pfd-noise-operating-point.md).
PFD_NOISE_OPTIONS = NOISE_OPTIONS.replace(" noopiter gminsteps=0", "")
PFD_VMID_OFF = 0.05                # V: VMID this far from 0.70 V is a wrong state of the bias block
PFD_NODES = ("ref", "xpfd.qu", "up", "div", "xpfd.qd", "dn")

# The VCO's level-control input, as a capacitor: the gate of its 40/0.5 low-Vt PMOS (xlp1 of
# vco), 70 fF at tt and 0.70 V.
VCTRL_LOAD = "cvcoin VCTRL 0 70f $ the VCO's level-control input gate"

# Filter nodes whose initial condition sets the window point of a transient
WINDOW_NODES = ("vcpf", "xlf.n1", "vctrl")

# An AC or noise run has no initial condition: the window point comes from a source behind a
# 1 GH inductor on the filter's input. The inductor is a short at DC, so the operating point
# lands exactly, and open from 10 kHz up (over 60 Tohm). A trimmed 1 Gohm path solved four
# operating points a run, and at ss, -40 C source stepping lost one of them
# (notes/bench-filter-vco-load.md).
WINDOW_HENRY = 1e9
WINDOW_OFF = 2e-3                  # V: the window point must land this close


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


# The pump's reference current, read through an ammeter between the bias block and the pump
IREF_METER = "vibcp"
IREF_DESIGN = 25e-6


def pump_circuit(corner, ports):
    """The bias block and the pump, with the bias lines the bench leaves without their blocks
    ended in those blocks' input devices. The caller drives UP, UPB, DN, DNB and the code bits
    P0.., and loads VCP. IBCP reaches the pump's IREF through the ammeter IREF_METER."""
    v = corner.vdd
    pins = {"VDD": "VDD", "VSS": "0", "HOLD": "HOLD", "IREF": "IREFM", "VMID": "VMID", "VCP": "VCP"}
    call = " ".join(pins.get(p.upper(), p.upper()) for p in ports)
    placed = place(["xbias"], corner.netlist, driven=("PDB", "IBCP", "VMID", "VCTRL", "B0", "B1", "B2", "B3"))
    return [f"vdd VDD 0 {v}", f"vpdb PDB 0 {v}", "vhold HOLD 0 0", *placed,
            f"{IREF_METER} IBCP IREFM 0", f"xcp {call} cp"]


def filter_circuit():
    """The loop filter on VCP, behind an ammeter (vcp), with the VCO's input on VCTRL."""
    return ["vcp VCP VCPF 0", "xlf VCPF VCTRL 0 lf", VCTRL_LOAD]


def window_ic(param="vwin"):
    """The window point on the filter's nodes as an initial condition, set by `param`."""
    return [f".param {param}={V_MID}",
            ".ic " + " ".join(f"v({node})={{{param}}}" for node in WINDOW_NODES)]


def window_path(v, node="VCPF"):
    return [f"vwin WIN 0 {v}", f"lwin WIN {node} {WINDOW_HENRY:g}"]


def window_op():
    """Control lines that solve the window point and print VCP for window_landed."""
    return ["op", "echo @window", "print v(vcp)"]


def window_landed(text, what, count):
    """VCP at each window operating point, from the log's "@window" and "v(vcp) = V" lines;
    raise if one is missing or off the window point."""
    found = re.findall(r"(?m)^@window\s*\n(?:.*\n)*?v\(vcp\)\s*=\s*(\S+)", text)
    if len(found) != count:
        raise BenchError(f"{what}: {len(found)} window operating points printed, not {count}")
    for value in found:
        if abs(float(value) - V_MID) > WINDOW_OFF:
            raise BenchError(f"{what}: VCP at {float(value):.4f} V, not {V_MID} V")


# The pump's own operating point, which decks that start from nodesets must land on. A node
# further than PUMP_OFF from it fails the deck. 5 mV is above the solver's tolerance (reltol
# 2e-3 of 1.89 V in the lock decks) and far under any other state of the bias block or pump.
PUMP_OFF = 5e-3
REFERENCE_BLOCKS = ("xcp.", "xbias.", "xlf.")
# Leave VCPF out. With nodesets on both ends of the 0 V ammeter between VCP and VCPF, the
# settling deck's operating point at ff put the filter at -0.64 V against VCP's 0.716 V.
REFERENCE_NETS = ("vmid", "ibcp", "vcp", "vctrl", "up", "upb", "dn", "dnb")


def reference_deck(corner, tag, code, hold, vcp):
    ports, count = pump_codes(corner)
    v = corner.vdd
    held = "vhold HOLD 0 0"
    lines = [f"* sicring pump operating point {tag}, corner {corner.name}", corner.includes(), OPTIONS]
    lines += [line if line != held else f"vhold HOLD 0 {v if hold else 0}" for line in pump_circuit(corner, ports)]
    lines += ["vup UP 0 0", f"vupb UPB 0 {v}", "vdn DN 0 0", f"vdnb DNB 0 {v}"]
    lines += [f"vp{b} P{b} 0 {v * bit}" for b, bit in enumerate(bits(code, count))]
    lines += filter_circuit()
    if vcp is not None:
        lines.append(".ic " + " ".join(f"v({node})={vcp:.6f}" for node in WINDOW_NODES))
    lines += [".control", "set filetype=binary", "save all", "tran 1p 2p", f"write {tag}.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_reference(corner, tag, code=0, hold=False, vcp=V_MID):
    """The pump's operating point with its real loads, by source stepping alone as the pump
    bench solves it: the bias block, the pump with UP and DN low, and the filter, held at `vcp`
    by initial conditions or, with vcp None, left to the pump's HOLD buffer. {node: V} for the
    nodes of the pump, the bias block and the filter and for the pump's own nets."""
    ngspice(corner.work, tag, reference_deck(corner, tag, code, hold, vcp))
    raw = read_raw(corner.work / f"{tag}.raw")
    found = {}
    for name, values in raw.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(REFERENCE_BLOCKS) or node in REFERENCE_NETS:
            found[node] = float(values[0])
    if not any(node.startswith("xcp.") for node in found) or "vmid" not in found:
        raise BenchError(f"the pump's operating point {tag} holds no pump nodes")
    return found


def checked_nodes(reference, prefix="", skip=()):
    """The reference's nodes that a deck starts from and is checked on, as the deck names them
    (prefix xtop. for the top level). `skip` leaves out nodes that the deck lacks, drives from
    a source or sets by an initial condition, since KLU can't take a nodeset on a driven node."""
    return {f"{prefix}{node}": value for node, value in reference.items() if node not in skip}


def nodesets(reference, prefix="", skip=()):
    cards = [f"v({name})={value:.6f}" for name, value in checked_nodes(reference, prefix, skip).items()]
    return [".nodeset " + " ".join(cards[i:i + 8]) for i in range(0, len(cards), 8)]


def pump_landed(solved, reference, what, prefix="", skip=()):
    """Raise unless every node that the deck started from lies within PUMP_OFF of the pump's
    own operating point. `solved` holds the deck's vectors by name, an operating point or a
    transient whose first point is its operating point."""
    off = {}
    for name, value in checked_nodes(reference, prefix, skip).items():
        key = next((k for k in (name, f"v({name})") if k in solved), None)
        if key is None:
            raise BenchError(f"{what}: its operating point holds no {name}")
        off[name] = float(np.ravel(solved[key])[0]) - value
    worst = max(off, key=lambda name: abs(off[name]))
    if abs(off[worst]) > PUMP_OFF:
        raise BenchError(f"{what}: the operating point is not the pump's own, {worst} lies "
                         f"{1e3 * off[worst]:+.1f} mV from it")
    print(f"* {what}: {len(off)} nodes of the pump, bias block and filter within {1e3 * abs(off[worst]):.3f} mV "
          f"of the pump's own operating point (worst {worst})", flush=True)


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


# The steered nodes: the common drains of the sink's and the source's legs, which the steering
# cascodes hold at the same level whichever of the pair is on.
STEERED = {"sink": "v(xcp.sink)", "source": "v(xcp.source)"}
SAVED = ("v(up)", "v(dn)", "v(ref)", "v(div)", "v(xpfd.qu)", "v(xpfd.qd)", "i(vcp)", "v(vcp)",
         f"i({IREF_METER})") + tuple(STEERED.values())


def pulsed_deck(corner, points, tag):
    """One session, one run from its own operating point for each (vcp, code) point."""
    ports, count = pump_codes(corner)
    v = corner.vdd
    ref, div, t_stop = plan()
    lines = [f"* sicring pump and PFD pulsed into the filter {tag}, corner {corner.name}", corner.includes(),
             PULSE_OPTIONS, kit_cell(CLOCK_BUFFER)]
    lines += pump_circuit(corner, ports) + pfd_circuit() + filter_circuit() + window_ic()
    lines += [clock_source("brefs", "REFS", ref, v), clock_source("bdivs", "DIVS", div, v)]
    lines += [f"vp{b} P{b} 0 0" for b in range(count)]
    saved = " ".join(SAVED)
    lines += [".control", "set filetype=binary"]
    for k, (vcp, code) in enumerate(points):
        lines += [f"alterparam vwin={vcp}", "reset"]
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


def effective_currents(cycles):
    """Up and down currents from the charges and pulse widths of the quiet and net cycles:
    {cycle: (charge, up width, down width)}. A net pulse also moves the other side's reset a
    little, so both currents are solved for together."""
    wider = np.array([[cycles[UP_LEADS][1] - cycles[BEFORE_UP][1], cycles[UP_LEADS][2] - cycles[BEFORE_UP][2]],
                      [cycles[DN_LEADS][1] - cycles[BEFORE_DN][1], cycles[DN_LEADS][2] - cycles[BEFORE_DN][2]]])
    if not np.all(np.isfinite(wider)) or wider[0, 0] < NET_WIDTH / 2 or wider[1, 1] < NET_WIDTH / 2:
        raise BenchError(f"the net width did not reach the pump ({wider[0, 0] * 1e12:.0f}, {wider[1, 1] * 1e12:.0f} ps)")
    more = np.array([cycles[UP_LEADS][0] - cycles[BEFORE_UP][0], cycles[DN_LEADS][0] - cycles[BEFORE_DN][0]])
    up, dn = np.linalg.solve(wider * np.array([1.0, -1.0]), more)
    return float(up), float(dn)


def mismatch(up, dn):
    """Up/down mismatch as a share of their mean; both must be positive currents."""
    if not (up > 0 and dn > 0 and math.isfinite(up) and math.isfinite(dn)):
        raise BenchError(f"no pump current to compare: up {up * 1e6:.3g} uA, down {dn * 1e6:.3g} uA")
    return abs(up - dn) / ((up + dn) / 2)


def nominal_error(up, dn, nominal):
    """The larger distance of the two currents from the design current, as a share of it."""
    if not nominal > 0:
        raise BenchError(f"no design current: {nominal}")
    return max(abs(up / nominal - 1), abs(dn / nominal - 1))


def worst(points, key):
    """The point with the largest |key|, and that value; the first one wins a tie."""
    if not points:
        raise BenchError(f"no points to take the worst {key} from")
    values = [p[key] for p in points]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise BenchError(f"a {key} that is not a number: {values}")
    k = int(np.argmax(np.abs(values)))
    return points[k], values[k]


def node_step(t, x, rest_time, on_time):
    """How far a node moves from its level at rest to its level with its side switched to VCP (V)."""
    if not (t[0] <= rest_time < on_time <= t[-1]):
        raise BenchError(f"no step to read between {rest_time * 1e9:.2f} and {on_time * 1e9:.2f} ns")
    return float(np.interp(on_time, t, x) - np.interp(rest_time, t, x))


def steered_steps(t, raw, ref, cycles):
    """The steps of SINK and SOURCE between rest and VCP: each read at rest before its side's net
    cycle, and again where that net pulse falls at the PFD, while the cascode to VCP still conducts."""
    for name in STEERED.values():
        if name not in raw:
            raise BenchError(f"the run saved no {name}")
    starts = np.minimum(ref, ref + np.array(LEADS))
    sink = node_step(t, raw[STEERED["sink"]], starts[DN_LEADS] - REST_BEFORE_EDGE, cycles[DN_LEADS][4][1])
    source = node_step(t, raw[STEERED["source"]], starts[UP_LEADS] - REST_BEFORE_EDGE, cycles[UP_LEADS][3][1])
    return sink, source


def reference_current(raw):
    """The pump's reference current at the operating point (A), from the ammeter on IREF."""
    name = f"i({IREF_METER})"
    if name not in raw or not len(raw[name]):
        raise BenchError(f"the run saved no {name}")
    iref = float(raw[name][0])
    if not (math.isfinite(iref) and iref > 0):
        raise BenchError(f"no reference current into IREF: {iref:.3g} A")
    return iref


def read_point(raw, ref, vdd, period):
    """Charge and pulse widths of each cycle, the zero-width charge, the steered nodes' steps
    and the reference current of one (vcp, code) run."""
    t, i = raw["time"], raw["i(vcp)"]
    half = vdd / 2
    cycles = {}
    for j in (BEFORE_UP, UP_LEADS, BEFORE_DN, DN_LEADS):
        t0, t1 = ref[j] - period / 4, ref[j] + 3 * period / 4
        up = pulse_widths(t, raw["v(up)"], half, t0, t1)
        dn = pulse_widths(t, raw["v(dn)"], half, t0, t1)
        cycles[j] = (charge(t, i, t0, t1), up[1] - up[0], dn[1] - dn[0], up, dn)
    return (cycles, cycles[BEFORE_UP][0]) + steered_steps(t, raw, ref, cycles) + (reference_current(raw),)


def measure_points(corner, points, tag):
    """Run the pulsed deck over (vcp, code) points and read each: a list of dicts, and the
    PFD's reset width and slews from the first point at VMID."""
    deck, ref, count = pulsed_deck(corner, points, tag)
    ngspice(corner.work, tag, deck)
    half = corner.vdd / 2
    period = 1 / F_REF
    read, resets, slews = [], [], None
    for k, (vcp, code) in enumerate(points):
        raw = read_raw(corner.work / f"{tag}_{k}.raw")
        try:
            cycles, zero, sink, source, iref = read_point(raw, ref, corner.vdd, period)
            up_a, dn_a = effective_currents(cycles)
        except BenchError as error:
            raise BenchError(f"code {code} at {vcp:.2f} V: {error}") from None
        nominal = nominal_current(code, count)
        read.append(dict(code=code, vcp=vcp, up=up_a, dn=dn_a, mismatch=mismatch(up_a, dn_a),
                         nominal=nominal_error(up_a, dn_a, nominal),
                         gain=nominal_error(up_a, dn_a, nominal * iref / IREF_DESIGN), zero_c=zero,
                         step_v=sink if abs(sink) >= abs(source) else source, sink_v=sink, source_v=source,
                         iref=iref))
        if vcp == V_MID:
            up, dn = cycles[BEFORE_UP][3], cycles[BEFORE_UP][4]
            resets.append((up[1] + dn[1]) / 2 - max(up[0], dn[0]))
            if slews is None:
                r = ref[BEFORE_UP]
                slews = {name: slew_at(raw["time"], raw[f"v({name})"], half, r - period / 4, r + period / 4)
                         for name in ("ref", "xpfd.qu", "up", "div", "xpfd.qd", "dn")}
    if not resets:
        raise BenchError("no point at VMID to read the PFD's reset from")
    reset = float(np.mean(resets))
    if not 20e-12 < reset < period / 4:
        raise BenchError(f"PFD reset pulse of {reset * 1e12:.0f} ps")
    return read, reset, slews


def measure_pump(corner, codes_edges=None, codes_mid=None, tag="pump"):
    """The pump as the loop uses it: for every code at VMID and the given codes at the window
    edges, the effective up and down currents (charge difference over net width), pulsed through
    the real PFD into the filter. Returns (pump section, PFD reset width, PFD slews, spread
    figures)."""
    ports, count = pump_codes(corner)
    codes = list(range(2 ** count)) if codes_mid is None else list(codes_mid)
    edges = codes if codes_edges is None else sorted(set(codes_edges))
    if any(c not in codes for c in edges):
        raise BenchError(f"codes {edges} are not all codes of a {count}-bit pump")
    points = [(V_MID, c) for c in codes] + [(vcp, c) for vcp in (V_LOW, V_HIGH) for c in edges]
    read, reset, slews = measure_points(corner, points, tag)

    pump = {}
    for p in read:
        entry = pump.setdefault(str(p["code"]), {})
        if p["vcp"] == V_MID:
            entry.update(up_a=p["up"], dn_a=p["dn"])
        else:
            entry.setdefault("window", {})[f"{p['vcp']:.2f}"] = {"up_a": p["up"], "dn_a": p["dn"]}
    spread = [{k: p[k] for k in ("code", "vcp", "up", "dn", "mismatch", "nominal")} for p in read]
    return pump, reset, slews, spread


# --------------------------------------------------------------------------- sign-off bench

def table_codes():
    """The codes that the logic's pump table uses."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import pumptable
    try:
        return sorted(set(pumptable.read_table().values()))
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"no pump table to read: {error}") from None


def pump_figures(read, table, count):
    """The bench's figures from the points read: the zero-width charge and the steered nodes'
    step over the table's codes, the up/down mismatch over the table's codes (the row's scope)
    and over every code, the error from the design current over every code, and the error
    from the design current scaled by the reference current that the bias block delivered,
    over the table's codes (the control window's rule) and over every code."""
    used = [p for p in read if p["code"] in table]
    if not used or {p["code"] for p in used} != set(table):
        raise BenchError(f"the runs cover codes {sorted({p['code'] for p in read})}, not the table's {table}")
    zero_at, zero = worst(used, "zero_c")
    spread_at, spread = worst(used, "mismatch")
    _, spread_all = worst(read, "mismatch")
    nominal_at, nominal = worst(read, "nominal")
    gain_at, gain = worst(used, "gain")
    _, gain_all = worst(read, "gain")
    step_at, step = worst(used, "step_v")
    _, step_all = worst(read, "step_v")
    _, zero_all = worst(read, "zero_c")
    iref = [p["iref"] for p in read]
    return {"zero_charge_fc": (1e15 * zero, zero_at), "up_down_pct": (100 * spread, spread_at),
            "up_down_all_codes_pct": (100 * spread_all, None), "nominal_pct": (100 * nominal, nominal_at),
            "gain_pct": (100 * gain, gain_at), "gain_all_codes_pct": (100 * gain_all, None),
            "step_mv": (1e3 * step, step_at),
            "step_all_codes_mv": (1e3 * step_all, None), "zero_charge_all_codes_fc": (1e15 * zero_all, None),
            "iref_ua": (1e6 * float(np.mean(iref)), None)}


def bench_codes(table, count):
    """The codes the sign-off bench runs: every code. The table's are judged; the rest are
    printed. 48 runs take about 3 minutes a point with the cascode
    steering."""
    return list(range(2 ** count))


def bench_pump(corner):
    """The sign-off bench: every code at the window's edges and VMID, pulsed into the filter."""
    ports, count = pump_codes(corner)
    table = table_codes()
    codes = bench_codes(table, count)
    points = [(vcp, code) for vcp in WINDOW for code in codes]
    print(f"* pump bench at {corner.name}: {len(points)} points, codes {codes[0]} to {codes[-1]} at "
          + ", ".join(f"{v:.2f}" for v in WINDOW) + f" V; the table uses codes {table}", flush=True)
    read, reset, _ = measure_points(corner, points, "pump")
    for p in read:
        print(f"* code {p['code']:2d} at {p['vcp']:.2f} V: up {p['up'] * 1e6:6.2f} uA, down {p['dn'] * 1e6:6.2f} uA, "
              f"mismatch {100 * p['mismatch']:5.2f} %, zero-width {p['zero_c'] * 1e15:+6.3f} fC, "
              f"sink step {p['sink_v'] * 1e3:+5.1f} mV, source step {p['source_v'] * 1e3:+5.1f} mV")
    figures = pump_figures(read, table, count)
    print(f"pfd_reset_ps = {reset * 1e12:.1f}")
    # a figure's size is judged; its sign and where it fell are printed beside it
    for name, (value, at) in figures.items():
        where = f" at code {at['code']}, {at['vcp']:.2f} V" if at else ""
        print(f"* {name}: {value:+.4g}{where}")
        print(f"{name} = {abs(value):.4g}")


# --------------------------------------------------------------------------- pump and PFD noise

def pump_noise_deck(corner, codes, tag):
    """UP and DN held on, VCP on the filter, held at VMID through the window path, a
    current source into VCP as the noise input: its input-referred noise is the noise current
    at VCP."""
    ports, count = pump_codes(corner)
    v = corner.vdd
    lines = [f"* sicring pump noise, UP and DN on, {tag}, corner {corner.name}", corner.includes(), NOISE_OPTIONS]
    lines += pump_circuit(corner, ports) + filter_circuit() + window_path(V_MID)
    lines += [f"vup UP 0 {v}", "vupb UPB 0 0", f"vdn DN 0 {v}", "vdnb DNB 0 0"]
    lines += [f"vp{b} P{b} 0 0" for b in range(count)]
    lines += ["inz 0 VCP dc 0 ac 1", ".control", "set filetype=binary"]
    sweep = NOISE_SWEEP
    for code in codes:
        lines += [f"alter vp{b} dc={v * bit}" for b, bit in enumerate(bits(code, count))]
        # the window's operating point would take the plot names that the noise analysis expects
        lines += window_op() + ["destroy all"]
        lines += [f"noise v(vcp) inz dec {sweep[0]} {sweep[1]:g} {sweep[2]:g} 1", "setplot noise1",
                  f"write {tag}_{code}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def is_bench_element(device):
    """A noise source of the bench's loads (the filter), not of the pump."""
    return "xlf" in device.split(".")


def pump_noise_current(raw, where):
    """The pump's own noise current at VCP (A^2/Hz): the output noise less the filter's, over
    the impedance at VCP."""
    totals = device_totals(raw, where)
    onoise, inoise = raw["onoise_spectrum"], raw.get("inoise_spectrum")
    if inoise is None or np.any(inoise <= 0) or np.any(onoise <= 0):
        raise BenchError(f"{where}: no input-referred noise")
    bench = sum((x ** 2 for n, x in totals.items() if is_bench_element(n)), np.zeros_like(onoise))
    own = onoise ** 2 - bench
    if np.any(own <= 0):
        raise BenchError(f"{where}: the pump's noise is not above the filter's")
    return own * (inoise / onoise) ** 2


def measure_pump_noise(corner, codes, tag="pumpnoise"):
    """The pump's output noise current (A^2/Hz, one-sided) with UP and DN both held on, at VMID,
    for each code: {code: spectrum}, and the frequencies."""
    text = ngspice(corner.work, tag, pump_noise_deck(corner, codes, tag))
    window_landed(text, "the pump noise run", len(codes))
    out, f = {}, None
    for code in codes:
        raw = read_raw(corner.work / f"{tag}_{code}.raw")
        f = raw["frequency"]
        out[code] = pump_noise_current(raw, f"{tag}_{code}")
    return f, out


def pfd_noise_deck(corner, tag):
    ports, count = pump_codes(corner)
    lines = [f"* sicring PFD switching nodes' noise {tag}, corner {corner.name}", corner.includes(),
             PFD_NOISE_OPTIONS, kit_cell(CLOCK_BUFFER)]
    # The PFD idles with both flip-flops clear (UP and DN low), here held by HOLD high, which
    # also parks the pump's steering and sets VCP to VMID through the pump's own buffer: with
    # HOLD low the flip-flops may hold either state with the clocks still. The pump's inputs
    # load UP, UPB, DN and DNB with the same gates either way.
    held = [line.replace("vhold HOLD 0 0", f"vhold HOLD 0 {corner.vdd}") for line in pump_circuit(corner, ports)]
    if held == pump_circuit(corner, ports):
        raise BenchError("the pump circuit has no HOLD source to raise")
    lines += held + pfd_circuit() + filter_circuit()
    lines += ["vrefs REFS 0 0", "vdivs DIVS 0 0"]
    lines += [f"vp{b} P{b} 0 0" for b in range(count)]
    lines += ["vnz NZ_IN 0 dc 0 ac 1", "rnz NZ_IN 0 1k", ".control", "set filetype=binary",
              "* the state that the analyses start from, for the bench's check",
              "op", "print v(vmid) v(up) v(dn)"]
    for node in PFD_NODES:
        # each analysis from its own operating point, not from the last one's
        lines += ["reset", f"noise v({node}) vnz dec {NOISE_SWEEP[0]} {NOISE_SWEEP[1]:g} 10g", "setplot noise2",
                  f"write {tag}_{node_name(node)}.raw onoise_total", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pfd_jitter(corner, slews, tag="pfdnoise"):
    """The PFD's edge jitter (s rms), both paths, from the settled nodes' noise and the slews of
    the pulsed run: an estimate."""
    text = ngspice(corner.work, tag, pfd_noise_deck(corner, tag))
    state = {name: float(value) for name, value in re.findall(r"(?m)^v\((vmid|up|dn)\)\s*=\s*(\S+)", text)}
    if len(state) != 3:
        raise BenchError(f"the PFD noise run printed {sorted(state)}, not VMID, UP and DN")
    if abs(state["vmid"] - V_MID) > PFD_VMID_OFF or max(state["up"], state["dn"]) > 0.1 * corner.vdd:
        raise BenchError(f"the PFD noise run started from a wrong state: VMID {state['vmid']:.4f} V, "
                         f"UP {state['up']:.3f} V, DN {state['dn']:.3f} V")
    sigma = {n: total_noise(read_raw(corner.work / f"{tag}_{node_name(n)}.raw"), n) for n in PFD_NODES}
    return math.hypot(edge_jitter(sigma, slews, PFD_NODES[:3]), edge_jitter(sigma, slews, PFD_NODES[3:]))
