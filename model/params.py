"""Loop model parameters"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class ParamError(Exception):
    """The parameter file is missing, garbled or incomplete."""


SECTIONS = ("vco", "tuning", "pump", "filter", "pfd", "bias", "noise")


class Curve:
    """A measured share against time: straight lines between the points. A read past the last
    point fails, because nothing is known of the ring there; a run whose ring had not settled
    by its end extends its curve by a fitted tail (see curve)."""

    def __init__(self, t_s, values, name="curve"):
        self.t = np.asarray(t_s, float)
        self.values = np.asarray(values, float)
        self.name = name

    def __call__(self, t):
        late = np.max(t) if np.ndim(t) else t
        if late > self.end * (1 + 1e-9):
            raise ParamError(f"{self.name}: read at {late * 1e6:.4f} us, past its end at {self.end * 1e6:.4f} us")
        return np.interp(t, self.t, self.values)

    @property
    def end(self):
        return float(self.t[-1])


# A fitted tail is drawn as straight lines a quarter of its time constant apart (under 1 % of
# its value off the exponential) until it is a millionth of its start, then flat to its reach.
TAIL_STEPS_A_TAU = 4
TAIL_FLOOR = 1e-6


def tail_points(t_end, amplitude, tau_s, reach_s):
    """Times after t_end and values of amplitude exp(-(t - t_end) / tau) up to reach_s."""
    count = int(math.ceil(TAIL_STEPS_A_TAU * math.log(1 / TAIL_FLOOR)))
    t = t_end + tau_s * np.arange(1, count + 1) / TAIL_STEPS_A_TAU
    t = t[t < reach_s]
    values = amplitude * np.exp(-(t - t_end) / tau_s)
    last = values[-1] if len(values) else amplitude * math.exp(-(reach_s - t_end) / tau_s)
    return np.append(t, reach_s), np.append(values, last)


def curve(raw, key, where, floor=None):
    """Check one measured curve {"t_s": [0, ...], key: [...]}: times from 0, rising, one finite
    value each (none under `floor`); an optional "tail" {"amplitude", "tau_s", "reach_s"} goes
    on from the last point toward 0 up to reach_s. Returns a Curve named `where`."""
    if not isinstance(raw, dict):
        raise ParamError(f"{where}: not an object")
    times, values = raw.get("t_s"), raw.get(key)
    for name, row in (("t_s", times), (key, values)):
        if (not isinstance(row, list) or len(row) < 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in row)):
            raise ParamError(f"{where}: '{name}' must list at least two numbers")
    if len(times) != len(values):
        raise ParamError(f"{where}: 't_s' and '{key}' differ in length ({len(times)} and {len(values)})")
    if times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ParamError(f"{where}: 't_s' must start at 0 and rise")
    if floor is not None and min(values) < floor:
        raise ParamError(f"{where}: '{key}' goes under {floor}")
    times, values = np.array(times, float), np.array(values, float)

    # the fitted tail
    tail = raw.get("tail")
    if tail is not None:
        fields = ("amplitude", "tau_s", "reach_s")
        if not isinstance(tail, dict) or not all(isinstance(tail.get(f), (int, float)) and not isinstance(tail.get(f), bool)
                                                 and math.isfinite(tail[f]) for f in fields):
            raise ParamError(f"{where}: 'tail' must give {', '.join(fields)} as numbers")
        if tail["tau_s"] <= 0 or tail["reach_s"] <= times[-1]:
            raise ParamError(f"{where}: the tail needs a positive tau_s and a reach_s past the last point")
        t_tail, v_tail = tail_points(times[-1], tail["amplitude"], tail["tau_s"], tail["reach_s"])
        times, values = np.append(times, t_tail), np.append(values, v_tail)
    return Curve(times, values, where)


@dataclass
class Params:
    corner: str
    temp_c: float
    vdd_v: float
    n_div: int
    vmid_v: float
    window_v: tuple
    vco_vctrl_v: tuple = ()
    vco_f_hz: np.ndarray = None
    vco_settle: Curve = None
    vco_start: Curve = None
    pump: dict = field(default_factory=dict)
    filter: dict = field(default_factory=dict)
    pfd_reset_s: float = None
    bias_settle_s: float = None
    noise: dict = field(default_factory=dict)
    tuning: dict = None
    source: dict = field(default_factory=dict)

    def f_vco(self, band, vctrl):
        """Ring frequency (Hz) of a band at a control voltage: the parabola through the three
        measured window points, held at the window edges beyond them."""
        v = np.clip(vctrl, self.vco_vctrl_v[0], self.vco_vctrl_v[-1])
        return np.polyval(self._fits[band], v)

    def kvco(self, band, vctrl=None):
        """Gain (Hz/V) of a band at a control voltage (default VMID)."""
        v = self.vmid_v if vctrl is None else vctrl
        v = min(max(v, self.vco_vctrl_v[0]), self.vco_vctrl_v[-1])
        return float(np.polyval(np.polyder(self._fits[band]), v))

    def icp(self, code):
        """Pump currents (up, down) in A for a code, pulsed, at VMID."""
        if code not in self.pump:
            raise ParamError(f"no pump figures for code {code} at corner {self.corner}")
        return self.pump[code]

    def __post_init__(self):
        if self.vco_f_hz is not None:
            self._fits = [np.polyfit(self.vco_vctrl_v, row, len(self.vco_vctrl_v) - 1) for row in self.vco_f_hz]


def _number(data, key, where, positive=True):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{where}: '{key}' is missing or not a number ({value!r})")
    if positive and value <= 0:
        raise ParamError(f"{where}: '{key}' must be positive ({value})")
    return float(value)


def parse(data, where="parameters", need=SECTIONS):
    """Check a parameter dictionary and return Params; raise ParamError on anything missing,
    garbled or out of kind. `need` names the sections that must be present."""
    if not isinstance(data, dict):
        raise ParamError(f"{where}: not a JSON object")
    unknown = set(need) - set(SECTIONS)
    if unknown:
        raise ParamError(f"unknown sections asked for: {sorted(unknown)}")
    missing = [s for s in need if s not in data]
    if missing:
        raise ParamError(f"{where}: sections missing: {missing}")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParamError(f"{where}: 'corner' is missing")
    temp = _number(data, "temp_c", where, positive=False)
    vdd = _number(data, "vdd_v", where)
    n_div = data.get("n_div")
    if not isinstance(n_div, int) or n_div < 2:
        raise ParamError(f"{where}: 'n_div' must be an integer of at least 2")
    vmid = _number(data, "vmid_v", where)
    window = data.get("window_v")
    if (not isinstance(window, list) or len(window) != 2
            or not all(isinstance(v, (int, float)) for v in window) or not 0 < window[0] < vmid < window[1] < vdd):
        raise ParamError(f"{where}: 'window_v' must be [low, high] around VMID and under VDD")
    params = dict(corner=corner, temp_c=temp, vdd_v=vdd, n_div=n_div, vmid_v=vmid, window_v=tuple(window),
                  source=data.get("source", {}))

    if "vco" in data:
        vco = data["vco"]
        if not isinstance(vco, dict):
            raise ParamError(f"{where}: 'vco' is not an object")
        points = vco.get("vctrl_v")
        rows = vco.get("f_hz")
        if not isinstance(points, list) or len(points) < 2 or sorted(points) != points:
            raise ParamError(f"{where}: vco.vctrl_v must list at least two rising control voltages")
        try:
            f = np.array(rows, dtype=float)
        except (TypeError, ValueError):
            raise ParamError(f"{where}: vco.f_hz is not a table of numbers") from None
        if f.ndim != 2 or f.shape[1] != len(points) or f.shape[0] < 2:
            raise ParamError(f"{where}: vco.f_hz must hold one row of {len(points)} frequencies a band")
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise ParamError(f"{where}: vco.f_hz holds a frequency that is not positive")
        params.update(vco_vctrl_v=tuple(float(v) for v in points), vco_f_hz=f)

        # Settling after a band switch and after PDB; an ideal ring where absent
        if "settle" in vco:
            params["vco_settle"] = curve(vco["settle"], "residual", f"{where}: vco.settle")
        if "start" in vco:
            params["vco_start"] = curve(vco["start"], "error", f"{where}: vco.start", floor=-1.0)

    if "pump" in data:
        pump = {}
        raw = data["pump"]
        if not isinstance(raw, dict) or not raw:
            raise ParamError(f"{where}: 'pump' must map codes to currents")
        for code, entry in raw.items():
            if not str(code).isdigit() or not isinstance(entry, dict):
                raise ParamError(f"{where}: pump code {code!r} is garbled")
            pump[int(code)] = (_number(entry, "up_a", f"{where} pump {code}"),
                               _number(entry, "dn_a", f"{where} pump {code}"))
        params["pump"] = pump

    if "filter" in data:
        raw = data["filter"]
        if not isinstance(raw, dict):
            raise ParamError(f"{where}: 'filter' is not an object")
        params["filter"] = {k: _number(raw, k, f"{where} filter") for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}

    if "pfd" in data:
        params["pfd_reset_s"] = _number(data["pfd"], "reset_s", f"{where} pfd") if isinstance(data["pfd"], dict) else None
        if params["pfd_reset_s"] is None:
            raise ParamError(f"{where}: 'pfd' is not an object")

    if "bias" in data:
        if not isinstance(data["bias"], dict):
            raise ParamError(f"{where}: 'bias' is not an object")
        params["bias_settle_s"] = _number(data["bias"], "settle_s", f"{where} bias")

    if "tuning" in data:
        raw = data["tuning"]
        if not isinstance(raw, dict) or not isinstance(raw.get("branches"), list):
            raise ParamError(f"{where}: 'tuning' must hold a direct share and a list of branches")
        direct = _number(raw, "direct", f"{where} tuning", positive=False)
        branches = []
        for branch in raw["branches"]:
            taus = branch.get("tau_s") if isinstance(branch, dict) else None
            if (not isinstance(taus, list) or not 1 <= len(taus) <= 4
                    or not all(isinstance(t, (int, float)) and math.isfinite(t) and t > 0 for t in taus)):
                raise ParamError(f"{where}: a tuning branch must hold one to four positive time constants")
            share = _number(branch, "share", f"{where} tuning branch", positive=False)
            branches.append({"share": share, "tau_s": [float(t) for t in taus]})
            resonance = branch.get("resonance")
            if resonance is not None:
                if (not isinstance(resonance, list) or len(resonance) != 2
                        or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in resonance)):
                    raise ParamError(f"{where}: a tuning branch's resonance must be [natural frequency in Hz, damping], "
                                     "both positive")
                branches[-1]["resonance"] = [float(x) for x in resonance]
        shares = [direct] + [branch["share"] for branch in branches]
        if min(shares) < 0 or abs(sum(shares) - 1) > 1e-6:
            raise ParamError(f"{where}: the tuning shares must be at least 0 and add up to 1 ({shares})")
        params["tuning"] = {"direct": direct, "branches": branches}

    if "noise" in data:
        if not isinstance(data["noise"], dict):
            raise ParamError(f"{where}: 'noise' is not an object")
        params["noise"] = data["noise"]
    return Params(**params)


def load(path, need=SECTIONS):
    """Read a parameter file written by a bench."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParamError(f"{path}: no such file") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamError(f"{path}: not JSON ({error})") from None
    return parse(data, str(path), need)
