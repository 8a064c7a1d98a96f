"""Loop filter, fitted from an AC run"""
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ring import V_MID
from spice import BenchError, NODESET_OPTIONS, ngspice, read_raw
from pump import (VCTRL_LOAD, nodesets, pump_codes, pump_circuit, pump_landed, pump_reference, window_op,
                  window_landed, window_path)

F_FIT = (1e4, 1e9)                 # the band the fit covers and is judged on
NAMES = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
DRIVEN = ("up", "upb", "dn", "dnb")    # the pump's inputs, on sources here


def read_complex_raw(path):
    """Read an ngspice binary raw file of an AC run into {vector: complex array}."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines()
    if not body or not any(l.startswith("Flags:") and "complex" in l for l in lines):
        raise BenchError(f"{path} is not a complex binary raw file")
    nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + i].split()[1].lower() for i in range(nvars)]
    values = np.frombuffer(body[:16 * nvars * npts], dtype="<f8").reshape(npts, nvars, 2)
    return {name: values[:, i, 0] + 1j * values[:, i, 1] for i, name in enumerate(names)}


def admittance(s, r1, c1, c2, r3, c3, g0=0.0):
    """Admittance at VCP of the filter: R1-C1 and C2 to ground, R3 into C3."""
    return g0 + s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)


def transimpedance(s, r1, c1, c2, r3, c3):
    """VCTRL over the pump current into VCP (ohm)."""
    return 1 / (admittance(s, r1, c1, c2, r3, c3) * (1 + s * r3 * c3))


def filter_deck(corner, tag, reference):
    """The lf block between its loads: the idle pump on VCP, the VCO's level-control gate on
    VCTRL. An AC current into VCP reads the admittance there; the window point comes from the
    window path. The VCO itself is left out: its ring, held balanced, made the operating
    points fall back at tt (notes/bench-filter-vco-load.md). The operating point starts from
    the pump's own (`reference`), and is written for the check."""
    ports, count = pump_codes(corner)
    v = corner.vdd
    lines = [f"* sicring loop filter AC {tag}, corner {corner.name}", corner.includes(), NODESET_OPTIONS]
    lines += pump_circuit(corner, ports) + nodesets(reference, skip=DRIVEN)
    lines += [f"vup UP 0 0", f"vupb UPB 0 {v}", f"vdn DN 0 0", f"vdnb DNB 0 {v}"]
    lines += [f"vp{b} P{b} 0 0" for b in range(count)]
    lines += ["iac 0 VCP dc 0 ac 1", "xlf VCP VCTRL 0 lf", VCTRL_LOAD] + window_path(V_MID, "VCP")
    lines += [".control", "set filetype=binary"] + window_op() + [f"write {tag}_op.raw"]
    lines += ["ac dec 10 1k 3g", f"write {tag}.raw v(vctrl) v(vcp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_guess(f, y, h):
    """Element values read off the response's asymptotes, to start the fit."""
    w = 2 * np.pi * f
    c_total = y.imag[0] / w[0]
    corner = np.interp(0.5, -np.abs(h) ** 2, f) if np.any(np.abs(h) ** 2 < 0.5) else f[-1]
    tau3 = 1 / (2 * np.pi * corner)
    r_parallel = 1 / max(y.real[-1], 1e-9)
    r1 = r3 = 2 * r_parallel
    c3 = tau3 / r3
    c2 = max(y.imag[-1] / w[-1] - c3 / (1 + (w[-1] * tau3) ** 2), 0.01 * c_total)
    c1 = max(c_total - c2 - c3, 0.5 * c_total)
    return np.array([r1, c1, c2, r3, c3])


def fit(f, y, h):
    """Fit R1, C1, C2, R3, C3 (and a small shunt conductance) to the admittance and the
    VCP-to-VCTRL transfer. Returns the values and the worst relative error of the loop's
    transimpedance VCTRL/I over the fitted band."""
    f, y, h = np.asarray(f, float), np.asarray(y, complex), np.asarray(h, complex)
    if len(f) < 8 or len(y) != len(f) or len(h) != len(f) or np.any(~np.isfinite(y)) or np.any(~np.isfinite(h)):
        raise BenchError("filter fit: too few or garbled points")
    s = 2j * np.pi * f
    guess = first_guess(f, y, h)

    def residual(x):
        values = np.exp(x[:5])
        g0 = x[5] * 1e-9
        ym = admittance(s, *values, g0)
        hm = 1 / (1 + s * values[3] * values[4])
        err = np.concatenate([(ym - y) / np.abs(y), (hm - h) / np.abs(h)])
        return np.concatenate([err.real, err.imag])

    result = least_squares(residual, np.concatenate([np.log(guess), [0.0]]), x_scale="jac", max_nfev=4000)
    if not result.success:
        raise BenchError(f"filter fit did not converge: {result.message}")
    values = np.exp(result.x[:5])
    z_fit = transimpedance(s, *values)
    z_sim = h / y
    worst = float(np.max(np.abs(z_fit / z_sim - 1)))
    return dict(zip(NAMES, (float(v) for v in values))), worst, float(result.x[5] * 1e-9)


def measure_filter(corner, tag="filter"):
    reference = pump_reference(corner, f"{tag}_pump_op")
    text = ngspice(corner.work, tag, filter_deck(corner, tag, reference))
    window_landed(text, "the filter run", 1)
    pump_landed(read_raw(corner.work / f"{tag}_op.raw"), reference, "the filter run", skip=DRIVEN)
    raw = read_complex_raw(corner.work / f"{tag}.raw")
    f = raw["frequency"].real
    # 1 A into VCP
    y = 1 / raw["v(vcp)"]
    h = raw["v(vctrl)"] / raw["v(vcp)"]
    band = (f >= F_FIT[0] * 0.999) & (f <= F_FIT[1] * 1.001)
    values, worst, g0 = fit(f[band], y[band], h[band])
    return values, worst
