"""ngspice runs and waveform measures for the benches"""
import contextlib
import ctypes
import math
import os
import re
import signal
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    """A simulation failed or a measure found nothing: no figure may come from this run."""


# Every deck solves its operating point by source stepping, as the supplies come up, and not
# by gmin stepping: a DC solve of the bias block with its loads can otherwise land on a wrong
# state (VMID near VDD, the mirrors far on); see notes/bench-bias-operating-point.md.
# Device bypass is off: it ran the ring 0.7 % fast and let its phase wander by a picosecond
# over tens of cycles (notes/bench-device-bypass.md).
# Source stepping alone finds the operating point. With ngspice's default of 50 iterations a
# step it runs out in many bands, and ngspice then falls back to a 10 us pseudo-transient,
# which leaves the bias block's 1 Mohm filter node millivolts short and the ring a few percent
# slow; every such fallback fails the run (notes/bench-op-fallback.md). A failing step spends
# all its iterations before the step is cut, so many iterations a step cost time: a deck first
# runs with 200 a step (an operating point in about 1200 iterations, against about 7000 with
# 2000), and a deck or a ring point that falls back runs again with 2000 (PATIENT_ITL2).
FIRST_ITL2, PATIENT_ITL2 = 200, 2000
OPTIONS = f".options method=trap klu bypass=0 noopiter gminsteps=0 itl2={FIRST_ITL2}"

# A deck with .nodeset cards from the pump's own operating point starts with Newton's method
# from them, and falls to source stepping only where that fails. ngspice applies nodesets only
# in a solve's first iterations, scaled by the supply factor, so source stepping alone gets
# nothing from them. Source stepping was marginal in the loop bench's decks: a 3 k holder on
# a pump node, or a 2.5 % narrower cascode, made them fall back
# (notes/cp-steered-step-nodesets.md). Such a deck checks that it landed on the pump's own
# operating point (benches/pump.py, pump_landed).
NODESET_OPTIONS = OPTIONS.replace(" noopiter", "")


def patient(deck):
    """The deck with the second try's iterations a step."""
    return re.sub(rf"\bitl2={FIRST_ITL2}\b", f"itl2={PATIENT_ITL2}", deck)


FALLBACK = re.compile(r"source stepping failed|Transient op started")
ERROR = re.compile(r"^\s*((stderr )?(Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|" + FALLBACK.pattern + "|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
POINT = "@point"                 # a deck's marker before each point: "echo @point N"
# A fallback fails the run, so the pseudo-transient that ngspice falls back to need not run
# long: 2 ns and not its own 10 us, which at one ff point of the ring bench ran on for over ten
# minutes. The command's flags keep source stepping on, and gmin stepping off unless the
# deck's options leave it on. It is given at the top of each deck's control section and again
# after every reset.
SHORT_OPTRAN = "optran {newton} {gmin} 1 1n 2n 0"


def optran(deck):
    """The short pseudo-transient's command for a deck. Its first flag overrides the deck's
    noopiter, so it is 1 (Newton's method first) only for a deck with nodesets and without
    noopiter."""
    newton = 1 if ".nodeset" in deck and "noopiter" not in deck else 0
    return SHORT_OPTRAN.format(newton=newton, gmin=0 if "gminsteps=0" in deck else 1)


# What the sign-off's start-up file sets for this kit; runs outside the sign-off set the same.
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def spiceinit(work):
    """Under the sign-off, ngspice finds its start-up file through SPICE_USERINIT_DIR, and a
    file in the work folder would take its place; elsewhere, write the same settings there."""
    text = "\n".join(INIT) + "\n"
    path = Path(work) / ".spiceinit"
    # written once: the model bench runs several sessions in one folder side by side
    if not os.environ.get("SPICE_USERINIT_DIR") and not (path.is_file() and path.read_text() == text):
        path.write_text(text)


# A deck that is run again after its operating point falls back need not run on past the
# fallback: its log is read up to there and the run is stopped, so that its transient is not
# spent for nothing (notes/ci-fallback-runs-stopped.md).
STOPPED = "bench: run stopped at the operating point's fallback; it runs again"


def _batch(work, name, deck, minutes, stop=None):
    """One batch run; its log keeps ngspice's output and notes in the order they came
    (unbuffered, on one stream), so that a note falls under the point it belongs to. With
    `stop`, a pattern, the run ends at the first line that matches, with exit 0 and the line
    STOPPED at the log's end."""
    path = work / f"{name}.sp"
    command = optran(deck)
    path.write_text(re.sub(r"(?m)^(\.control|reset)[ \t]*$", lambda m: f"{m.group(0)}\n{command}", deck))
    lines, stopped, timed_out = [], False, threading.Event()
    with subprocess.Popen(["stdbuf", "-o0", "-e0", "ngspice", "-b", path.name], cwd=work, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                          start_new_session=True) as process:
        def end():
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)

        def expire():
            timed_out.set()
            end()
        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if stop is not None and stop.search(line):
                    stopped = True
                    end()
                    break
            code = process.wait()
        finally:
            timer.cancel()
    if timed_out.is_set():
        raise BenchError(f"ngspice {name} ran past {minutes} minutes")
    text = "".join(lines) + (STOPPED + "\n" if stopped else "")
    (work / f"{name}.log").write_text(text)
    return (0 if stopped else code), text


def ngspice(work, name, deck, minutes=80, points=False):
    """Run one deck in batch mode in the work folder and return its log; raise on any error.
    A deck whose operating point fell back runs once more with PATIENT_ITL2 iterations a step
    (log NAME_patient). With `points`, a fallback is left to the caller, which redoes only
    the points that fell back (fallen_back)."""
    work = Path(work)
    spiceinit(work)

    def run(name, deck):
        # a single run stops at a fallback, which fails it or runs it again; a marked deck's
        # points are each redone by the caller, so it runs to its end
        code, text = _batch(work, name, deck, minutes, stop=None if points else FALLBACK)
        return code, text, [line.strip() for line in text.splitlines() if ERROR.search(line)]

    code, text, bad = run(name, deck)
    # A fallback whose pseudo-transient fails too ("Transient op failed", then the write of an
    # op that never ran) is still a fallback: the first error names it. At tt, -40 C a band
    # switch deck lost its op this way with 200 iterations a step and solved with 2000.
    fell = bool(bad) and bool(FALLBACK.search(bad[0]))
    if code == 0 and fell and points:
        return text
    if code == 0 and fell and patient(deck) != deck:
        name = f"{name}_patient"
        code, text, bad = run(name, patient(deck))
    if code != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {code}): {bad[:2]}; see {work / name}.log")
    return text


def gmin_first(deck):
    """The deck with dynamic gmin stepping ahead of source stepping."""
    return deck.replace(" gminsteps=0", "")


def fallen_back(text, count, marks=None):
    """The points of a marked deck's log (count of them, each after "echo @point N", N from
    0 or the given marks) whose operating point fell back. Each point solves one operating
    point, so each must show source stepping starting once; anything else means the log
    can't be read point by point."""
    marks = list(range(count)) if marks is None else sorted(marks)
    sections = re.split(rf"(?m)^{POINT} (\d+)\s*$", text)
    found = {int(i): body for i, body in zip(sections[1::2], sections[2::2])}
    if sorted(found) != marks or len(marks) != count:
        raise BenchError(f"the log marks points {sorted(found)[:5]}..., not {marks[:5]}...")
    starts = {i: body.count("Starting source stepping") for i, body in found.items()}
    if any(n != 1 for n in starts.values()):
        raise BenchError(f"the log can't be read point by point: source stepping starts {sorted(set(starts.values()))} times a point")
    return [i for i in marks if FALLBACK.search(found[i])]


class Session:
    """An ngspice shared-library session, for a transient that stops and resumes: the bench
    reads the vectors at each stop and decides whether to go on."""

    class _Vector(ctypes.Structure):
        _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                    ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                    ("length", ctypes.c_int)]

    def __init__(self, work, name):
        self.work = Path(work)
        self.log_path = self.work / f"{name}.log"
        self.lines = []
        self.exited = False
        lib = ctypes.CDLL("libngspice.so")
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._print = text(lambda s, i, d: self.lines.append(s.decode(errors="replace")) or 0)
        self._status = text(lambda s, i, d: 0)
        self._exit = leave(self._on_exit)
        self._running = running(lambda r, i, d: 0)
        lib.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None)
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(self._Vector)
        self.lib = lib
        for line in INIT:
            self.command(line)

    def _on_exit(self, status, unload, quit_, ident, data):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, line):
        start = len(self.lines)
        self.lib.ngSpice_Command(line.encode())
        self.log_path.write_text("\n".join(self.lines) + "\n")
        bad = [l.strip() for l in self.lines[start:] if ERROR.search(l)]
        if bad or self.exited:
            raise BenchError(f"ngspice '{line}' failed: {bad[:2]}; see {self.log_path}")
        return self.lines[start:]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length <= 0:
            raise BenchError(f"ngspice holds no vector {name}")
        v = info.contents
        return np.ctypeslib.as_array(v.realdata, shape=(v.length,)).copy()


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


def bits(code, count=4):
    return [(code >> i) & 1 for i in range(count)]


def kit_cell(name):
    """The SPICE subcircuit of one kit standard cell, for decks that need a cell the listed
    blocks do not bring."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"no kit cell library at {path}")
    text = path.read_text()
    found = re.search(rf"(?ims)^\.subckt {re.escape(name)}\b.*?^\.ends\b[^\n]*\n", text)
    if not found:
        raise BenchError(f"the kit has no cell {name}")
    return found.group(0)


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

    def pump_bits(self):
        """How many code pins the pump of this netlist takes."""
        found = re.search(r"(?im)^\.subckt\s+cp\s+(.*)$", self.netlist.read_text())
        if not found:
            raise BenchError(f"{self.netlist} holds no cp block")
        return sum(1 for port in found.group(1).split() if re.fullmatch(r"P\d", port, re.I))
