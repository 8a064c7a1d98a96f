"""Time-domain loop: PFD, pump, filter, ring and divider, event by event"""
import bisect

import numpy as np

from .params import ParamError
from .zdomain import control_path, spread_apart


class Linear:
    """x' = A x + b u with u constant over a step, propagated exactly through A's eigenvalues
    (complex where the control path rings; the state stays real)."""

    def __init__(self, a, b):
        lam, v = np.linalg.eig(np.asarray(a, float))
        self.lam, self.v = lam, v
        self.vinv = np.linalg.inv(self.v)
        self.vinv_b = self.vinv @ np.asarray(b, float)
        self._cache = {}

    def step(self, x, u, h):
        matrices = self._cache.get(h)
        if matrices is None:
            growth = np.exp(self.lam * h)
            small = np.abs(self.lam * h) < 1e-9
            integral = np.where(small, h, (growth - 1) / np.where(small, 1.0, self.lam))
            matrices = ((self.v @ np.diag(growth) @ self.vinv).real, (self.v @ (integral * self.vinv_b)).real)
            if len(self._cache) > 64:
                self._cache.clear()
            self._cache[h] = matrices
        free, driven = matrices
        return free @ x + driven * u


class Filter:
    """The third-order passive filter and the ring's control path as a linear state
    x = (V(C1), VCP, VCTRL, the control path's poles) driven by the pump current, or with
    VCP held at VMID, propagated exactly over any interval of constant drive. The ring
    follows `control(x)`. Poles closer than a part in a thousand are spread that far apart so
    that the state matrix keeps distinct modes."""

    def __init__(self, r1, c1, c2, r3, c3, tuning=None):
        if tuning is not None:
            taken = []
            tuning = dict(tuning, branches=[dict(branch, tau_s=spread_apart(branch["tau_s"], taken))
                                            for branch in tuning["branches"]])
        rows, self.taps = control_path(tuning, 3)
        self.poles = len(rows)
        pad = [0.0] * self.poles
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0] + pad,
                      [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)] + pad,
                      [0.0, 1 / (r3 * c3), -1 / (r3 * c3)] + pad] + rows)
        b = np.zeros(3 + self.poles)
        b[1] = 1 / c2
        self.driven = Linear(a, b)
        # held: VCP tied to VMID (a fixed input), C1 and C3 settle through R1 and R3
        a_held = np.array([[-1 / (r1 * c1), 0.0, 0.0] + pad, [0.0] * (3 + self.poles),
                           [0.0, 0.0, -1 / (r3 * c3)] + pad] + rows)
        b_held = np.zeros(3 + self.poles)
        b_held[0], b_held[2] = 1 / (r1 * c1), 1 / (r3 * c3)
        self.held = Linear(a_held, b_held)
        self._path = np.array(rows, float).reshape(self.poles, 3 + self.poles)

    def rest(self, v):
        """The state with every node at v and the control path still (a ringing section's
        velocity at 0)."""
        if not self.poles:
            return np.array([v] * 3, float)
        inside = np.linalg.solve(self._path[:, 3:], -self._path[:, :3] @ np.array([v] * 3, float))
        return np.concatenate([[v] * 3, inside])

    def control(self, x):
        """The voltage the ring follows: VCTRL's direct share and the branches' last poles."""
        return sum(weight * x[state] for state, weight in self.taps)

    def step(self, x, current, h):
        """State after h seconds at a constant pump current."""
        return self.driven.step(x, current, h)

    def step_held(self, x, vmid, h):
        """State after h seconds with VCP held at VMID."""
        x = np.array(x, float)
        x[1] = vmid
        out = self.held.step(x, vmid, h)
        out[1] = vmid
        return out


class Loop:
    """The loop at one corner, as the logic sees it: it takes REF edges and the control outputs
    (band, pump code, HOLD, PDB, divider reset) and gives DIV's edges.

    The ring's frequency follows the band's measured curve at VCTRL, plus each band switch's
    step (frequency before less after) times the measured residual since the switch, all
    times one plus the measured start error since PDB rose; the divider counts
    `n_div` ring cycles a period and, from reset, rises after half of them; the PFD sets UP on
    REF and DN on DIV and clears both `pfd_reset_s` after the later; the pump drives the
    filter with its measured pulsed currents; HOLD ties VCP to VMID and turns the pump away.
    """

    def __init__(self, params, band=0, pump=None, vctrl=None, freq_scale=1.0, substeps=64, f_ref=62.5e6):
        if params.vco_f_hz is None or not params.filter or not params.pump or params.pfd_reset_s is None:
            raise ParamError("the loop needs the vco, filter, pump and pfd parameters")
        p = params
        self.p = p
        self.filter = Filter(p.filter["r1_ohm"], p.filter["c1_f"], p.filter["c2_f"], p.filter["r3_ohm"], p.filter["c3_f"],
                             p.tuning)
        v0 = p.vmid_v if vctrl is None else vctrl
        self.x = self.filter.rest(v0)
        self.t = 0.0
        self.band = band
        self.code = pump if pump is not None else min(p.pump)
        self.hold = False
        self.pdb = True
        self.div_rstb = True
        self.freq_scale = freq_scale
        self.h_max = 1 / (f_ref * substeps)
        self.phase = 0.0                     # ring cycles since the divider left reset
        self.div_high = False
        self.up = self.dn = False
        self.reset_at = None                 # when the PFD clears UP and DN
        self.ref_edges = []
        self.div_edges = []
        self._curves = [tuple(float(a) for a in fit) for fit in p._fits]
        self.switches = []                   # (time, frequency before less after)
        self.pdb_at = None                   # when PDB last rose
        self._breaks = []                    # the settling curves' corners, still ahead

    # controls, applied from the current time on

    def set(self, band=None, pump=None, hold=None, pdb=None, div_rstb=None):
        if band is not None:
            if not 0 <= band < len(self.p.vco_f_hz):
                raise ValueError(f"band {band} out of range")
            if band != self.band and self.p.vco_settle is not None:
                v = self.filter.control(self.x)
                self.add_switch(self.t, self.settled(v) - self.settled(v, band))
            self.band = band
        if pump is not None:
            self.code = pump
        if hold is not None:
            self.hold = bool(hold)
        if pdb is not None:
            if pdb and not self.pdb:
                self.started(self.t)
            self.pdb = bool(pdb)
        if div_rstb is not None:
            if div_rstb and not self.div_rstb:
                self.phase, self.div_high = 0.0, False
            self.div_rstb = bool(div_rstb)

    @property
    def vctrl(self):
        return float(self.x[2])

    def add_switch(self, t, step_hz):
        """A band switch at t whose settled frequency moved by -step_hz."""
        self.switches.append((t, step_hz))
        self._add_breaks(t + self.p.vco_settle.t)

    def started(self, t):
        """PDB rose at t."""
        self.pdb_at = t
        if self.p.vco_start is not None:
            self._add_breaks(t + self.p.vco_start.t)

    def _add_breaks(self, times):
        for when in times:
            if when > self.t:
                bisect.insort(self._breaks, float(when))

    def settled(self, vctrl, band=None):
        """A band's settled frequency (Hz) at a control voltage, as Params.f_vco."""
        low, high = self.p.vco_vctrl_v[0], self.p.vco_vctrl_v[-1]
        v = low if vctrl < low else high if vctrl > high else vctrl
        f = 0.0
        for a in self._curves[self.band if band is None else band]:
            f = f * v + a
        return self.freq_scale * f

    def frequency(self, vctrl=None, t=None):
        """Ring frequency (Hz), 0 while powered down: the band's curve at the control the ring
        follows (or at `vctrl`), and at time t (default now) the settling after band switches
        and after PDB."""
        if not self.pdb:
            return 0.0
        f = self.settled(self.filter.control(self.x) if vctrl is None else vctrl)
        t = self.t if t is None else t
        settle, start = self.p.vco_settle, self.p.vco_start
        if settle is not None:
            for when, step in self.switches:
                if t >= when:
                    f += step * float(settle(t - when))
        if start is not None and self.pdb_at is not None:
            f *= 1 + float(start(t - self.pdb_at))
        return f

    def _current(self):
        if self.hold:
            return 0.0
        up, dn = self.p.icp(self.code)
        return up * self.up - dn * self.dn

    def _propagate(self, x, h):
        if self.hold:
            return self.filter.step_held(x, self.p.vmid_v, h)
        return self.filter.step(x, self._current(), h)

    def _phase_gain(self, x0, h):
        """Ring cycles gained over h from state x0 (Simpson over VCTRL), and the state at h."""
        if not self.pdb:
            return 0.0, 0.0, self._propagate(x0, h)
        xm = self._propagate(x0, h / 2)
        x1 = self._propagate(x0, h)
        f0, fm, f1 = (self.frequency(self.filter.control(x), t) for x, t in
                      ((x0, self.t), (xm, self.t + h / 2), (x1, self.t + h)))
        return h * (f0 + 4 * fm + f1) / 6, (f0, fm, f1), x1

    def _next_div_level(self):
        """Ring phase at which DIV next changes: rises at n/2 + k n, falls at k n."""
        n = self.p.n_div
        k = np.floor(self.phase / (n / 2))
        return (k + 1) * (n / 2)

    def _div_event(self, t):
        self.div_high = not self.div_high
        if self.div_high:
            self.div_edges.append(t)
            self.dn = True
            if self.up and self.reset_at is None:
                self.reset_at = t + self.p.pfd_reset_s
        return (t, int(self.div_high))

    def ref_edge(self, t):
        """A REF rising edge at time t (runs the loop up to t first)."""
        out = self.run_until(t)
        self.ref_edges.append(t)
        self.up = True
        if self.dn and self.reset_at is None:
            self.reset_at = t + self.p.pfd_reset_s
        return out

    def run_until(self, t_end):
        """Advance to t_end; return DIV's transitions [(time, level)] on the way."""
        events = []
        running = self.pdb and self.div_rstb
        while self.t < t_end - 1e-18:
            h = min(self.h_max, t_end - self.t)
            if self.reset_at is not None:
                h = min(h, max(self.reset_at - self.t, 0.0))

            # Step to each corner of the settling curves, so that Simpson's rule stays exact there
            while self._breaks and self._breaks[0] <= self.t + 1e-18:
                self._breaks.pop(0)
            if self._breaks:
                h = min(h, self._breaks[0] - self.t)
            gain, f, x1 = self._phase_gain(self.x, h)
            target = self._next_div_level() if running else np.inf
            if self.phase + gain >= target and gain > 0:
                # the divider changes inside this step: find when, on the Simpson quadratic
                need = target - self.phase
                f0, fm, f1 = f
                # phase(s) = f0 s + (-3 f0 + 4 fm - f1) s^2 / (2 h) + (2 f0 - 4 fm + 2 f1) s^3 / (3 h^2)
                coeffs = [(2 * f0 - 4 * fm + 2 * f1) / (3 * h * h), (-3 * f0 + 4 * fm - f1) / (2 * h), f0, -need]
                roots = np.roots(coeffs)
                real = [r.real for r in roots if abs(r.imag) < 1e-6 * h and -1e-15 <= r.real <= h * (1 + 1e-9)]
                s = min(real) if real else h * need / gain
                s = min(max(s, 0.0), h)
                self.x = self._propagate(self.x, s)
                self.t += s
                self.phase = target
                events.append(self._div_event(self.t))
                continue
            self.x = x1
            self.t += h
            if running:
                self.phase += gain
            if self.reset_at is not None and self.t >= self.reset_at - 1e-18:
                self.up = self.dn = False
                self.reset_at = None
        return events

    def phase_errors(self):
        """(REF edge, DIV minus REF) for each REF edge paired with its nearest DIV edge."""
        d = np.array(self.div_edges)
        out = []
        for r in self.ref_edges:
            if len(d) == 0:
                break
            k = np.argmin(np.abs(d - r))
            out.append((r, d[k] - r))
        return np.array(out)
