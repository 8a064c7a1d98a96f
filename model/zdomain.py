"""Sampled loop model"""
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ALIASES = 60                       # images of the continuous loop on each side of the band


def admittance(s, r1, c1, c2, r3, c3):
    """Admittance of the filter at VCP."""
    return s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)


def transimpedance(s, r1, c1, c2, r3, c3):
    """VCTRL over the pump current into VCP, Z(s)."""
    return 1 / (admittance(s, r1, c1, c2, r3, c3) * (1 + s * r3 * c3))


def resistor_transfers(s, r1, c1, c2, r3, c3):
    """VCTRL per volt of a noise source in series with R1, and with R3 (the pump open)."""
    y1 = s * c1 / (1 + s * r1 * c1)
    g3 = 1 / r3
    from_r1 = y1 * transimpedance(s, r1, c1, c2, r3, c3)
    # nodes VCP and VCTRL, the source in series with R3 as a Norton current g3 e
    a11 = y1 + s * c2 + g3
    a22 = g3 + s * c3
    from_r3 = -g3 * (y1 + s * c2) / (a11 * a22 - g3 ** 2)
    return from_r1, from_r3


def spread_apart(taus, taken=None):
    """The time constants, each moved up by parts in a thousand until it is about a part in a
    thousand (0.9 at least) from every one before it and from those in `taken` (a list,
    extended): equal poles made distinct, which keeps partial fractions and a state matrix's
    modes exact."""
    taken = [] if taken is None else taken
    out = []
    for tau in taus:
        while any(abs(tau - other) < 0.9e-3 * other for other in taken):
            tau *= 1 + 1e-3
        taken.append(tau)
        out.append(tau)
    return out


def resonance_of(branch):
    """A branch's second-order section as (natural frequency in rad/s, damping), or None."""
    if not branch.get("resonance"):
        return None
    f_hz, zeta = branch["resonance"]
    return 2 * np.pi * f_hz, zeta


def tuning_transfer(s, tuning):
    """The ring's control response per volt of VCTRL, 1 at DC: a direct share d and branches
    of share w, each a chain of poles, d + sum of w / prod(1 + s tau), where a branch may put a
    second-order section w0^2 / (s^2 + 2 zeta w0 s + w0^2) ahead of its poles. None is an
    instant ring."""
    if tuning is None:
        return np.ones_like(s)
    out = tuning["direct"] * np.ones_like(s)
    for branch in tuning["branches"]:
        chain = np.ones_like(s)
        resonance = resonance_of(branch)
        if resonance:
            w0, zeta = resonance
            chain = chain * w0 ** 2 / (s ** 2 + 2 * zeta * w0 * s + w0 ** 2)
        for tau in branch["tau_s"]:
            chain = chain / (1 + s * tau)
        out = out + branch["share"] * chain
    return out


def control_path(tuning, inputs):
    """The control path in state form, after `inputs` states of which VCTRL is the last: the
    rows of its states (a branch's second-order section, as a position and a velocity over w0,
    follows VCTRL; each pole follows the state before) and the taps [(state, weight)] whose sum the
    ring follows."""
    if tuning is None:
        return [], [(inputs - 1, 1.0)]
    count = sum(len(branch["tau_s"]) + (2 if resonance_of(branch) else 0) for branch in tuning["branches"])
    rows, taps, state = [], [(inputs - 1, tuning["direct"])], inputs
    for branch in tuning["branches"]:
        source = inputs - 1
        resonance = resonance_of(branch)
        if resonance:
            w0, zeta = resonance
            # the velocity is kept over w0, so that no entry is w0 squared
            position, velocity = [0.0] * (inputs + count), [0.0] * (inputs + count)
            position[state + 1] = w0
            velocity[source] += w0
            velocity[state] -= w0
            velocity[state + 1] -= 2 * zeta * w0
            rows += [position, velocity]
            source, state = state, state + 2
        for tau in branch["tau_s"]:
            row = [0.0] * (inputs + count)
            row[source] += 1 / tau
            row[state] -= 1 / tau
            rows.append(row)
            source, state = state, state + 1
        taps.append((source, branch["share"]))
    return rows, taps


class LoopModel:
    """The charge-pump loop at one band, pump current and reference: the PFD and pump as a
    charge Icp T e / 2 pi once a reference cycle, the filter, the ring as an integrator of
    its control (Kvco in Hz/V) behind the control path's own response, the divider by n.
    Phases in radians of the divided clock unless said otherwise; transfers to the output
    are for the ring's phase (n times)."""

    def __init__(self, filter_values, icp, kvco, n_div, f_ref, tuning=None):
        for name, value in (("icp", icp), ("kvco", kvco), ("f_ref", f_ref)):
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value!r}")
        self.r1, self.c1, self.c2, self.r3, self.c3 = (float(filter_values[k]) for k in
                                                       ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))
        self.icp, self.kvco, self.n, self.f_ref = icp, kvco, n_div, f_ref
        self.tuning = tuning
        self.period = 1 / f_ref
        self._discrete()

    # continuous parts

    def z(self, f):
        return transimpedance(2j * np.pi * np.asarray(f, float), self.r1, self.c1, self.c2, self.r3, self.c3)

    def h_tune(self, f):
        return tuning_transfer(2j * np.pi * np.asarray(f, float), self.tuning)

    def open_loop(self, f):
        """G(f) = Icp Kvco Z H / (n s): the continuous loop gain, divided phase per phase error."""
        s = 2j * np.pi * np.asarray(f, float)
        return self.icp * self.kvco * self.z(f) * self.h_tune(f) / (self.n * s)

    # the sampler

    def _discrete(self):
        """Exact discretisation over a reference period: state (V(C1), VCP, VCTRL, the control
        path's poles, divided phase), a charge impulse into VCP at each REF edge, free
        evolution between."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        rows, taps = control_path(self.tuning, 3)
        poles = len(rows)
        k = 2 * np.pi * self.kvco / self.n
        filt = [[-1 / (r1 * c1), 1 / (r1 * c1), 0], [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                [0, 1 / (r3 * c3), -1 / (r3 * c3)]]
        rows = [r + [0.0] * poles for r in filt] + rows
        follow = [0.0] * (3 + poles)
        for state, weight in taps:
            follow[state] += k * weight
        a = np.array([r + [0.0] for r in rows] + [follow + [0.0]])
        n = len(a)
        self.phi = expm(a * self.period)
        self.b = np.zeros(n)
        self.b[1] = self.icp * self.period / (2 * np.pi * c2)
        self.c = np.zeros(n)
        self.c[-1] = 1.0

    def sampled(self, f):
        """L(z) on the unit circle, z = exp(j 2 pi f T): divided phase at a REF edge per phase
        error one cycle before, through the charge and the filter (the sampling lag included)."""
        f = np.atleast_1d(np.asarray(f, float))
        out = np.empty(len(f), complex)
        ident = np.eye(len(self.c))
        pb = self.phi @ self.b
        for i, x in enumerate(f):
            zz = np.exp(2j * np.pi * x * self.period)
            out[i] = self.c @ np.linalg.solve(zz * ident - self.phi, pb)
        return out

    def sampled_by_aliases(self, f, aliases=ALIASES):
        """The same L, summed from the continuous loop's images: sum over m of G(f + m f_ref)."""
        f = np.atleast_1d(np.asarray(f, float))
        m = np.arange(-aliases, aliases + 1)
        return self.open_loop(f[:, None] + m[None, :] * self.f_ref).sum(axis=1)

    def jitter_transfer(self, f):
        """Ring phase per n times the reference phase: G / (1 + L); 1 in the band."""
        return self.open_loop(f) / (1 + self.sampled(f))

    def vco_transfer(self, f):
        """Ring phase per free-running ring phase at the same offset: 1 - G / (1 + L)."""
        return 1 - self.jitter_transfer(f)

    # figures

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the jitter transfer (Hz)."""
        grid = np.logspace(3, math.log10(self.f_ref / 2), 400)
        level = np.abs(self.jitter_transfer(grid)) ** 2 - 0.5
        below = np.nonzero(level < 0)[0]
        if not len(below) or below[0] == 0:
            raise ValueError("the jitter transfer does not fall through -3 dB below half the reference")
        k = below[0]
        return brentq(lambda x: abs(self.jitter_transfer(x)[0]) ** 2 - 0.5, grid[k - 1], grid[k], xtol=1e-3)

    def peaking_db(self):
        grid = np.logspace(3, math.log10(self.f_ref / 2), 800)
        return max(0.0, float(20 * np.log10(np.abs(self.jitter_transfer(grid)).max())))

    def phase_margin(self):
        """Phase margin (degrees) of the sampled loop at its unity-gain frequency."""
        grid = np.logspace(3, math.log10(self.f_ref / 2), 400)
        gain = np.abs(self.sampled(grid))
        k = np.nonzero(gain < 1)[0]
        if not len(k) or k[0] == 0:
            raise ValueError("the sampled loop gain does not cross unity below half the reference")
        k = k[0]
        fc = brentq(lambda x: abs(self.sampled(x)[0]) - 1, grid[k - 1], grid[k], xtol=1e-3)
        return 180 + math.degrees(np.angle(self.sampled(fc)[0])), fc

    # noise at the output

    def off_multiples(self, f):
        """The frequencies, each moved a millionth of the reference down where it falls on a
        multiple of the reference: there an image sits at 0 Hz and L has a pole."""
        f = np.asarray(f, float)
        k = np.round(f / self.f_ref)
        return np.where((k >= 1) & (np.abs(f - k * self.f_ref) < 1e-6 * self.f_ref), f - 1e-6 * self.f_ref, f)

    def output_from_ring(self, f, s_open):
        """Output phase noise (rad^2/Hz) of a source whose open-loop output phase noise is the
        function s_open(f): the loop takes it away in the band, and the sampler folds its
        images onto the band through G / (1 + L)."""
        f = self.off_multiples(f)
        h = self.jitter_transfer(f)
        out = np.abs(1 - h) ** 2 * s_open(f)
        m = np.concatenate([np.arange(-ALIASES, 0), np.arange(1, ALIASES + 1)])
        images = np.abs(f[:, None] + m[None, :] * self.f_ref)
        out += np.abs(h) ** 2 * s_open(images).sum(axis=1)
        return out

    def output_from_vctrl(self, f, s_volts):
        """Output phase noise of a noise voltage at VCTRL (V^2/Hz as a function of f)."""
        return self.output_from_ring(f, lambda x: (self.kvco / x) ** 2 * np.abs(self.h_tune(x)) ** 2 * s_volts(x))

    def output_from_pump(self, f, s_amps):
        """Output phase noise of a noise current into VCP (A^2/Hz as a function of f)."""
        return self.output_from_vctrl(f, lambda x: np.abs(self.z(x)) ** 2 * s_amps(x))

    def output_from_resistors(self, f, temp_c):
        """Output phase noise of R1's and R3's thermal noise at the temperature (C)."""
        kt4 = 4 * BOLTZMANN * (temp_c + 273.15)

        def s_volts(x):
            t1, t3 = resistor_transfers(2j * np.pi * x, self.r1, self.c1, self.c2, self.r3, self.c3)
            return kt4 * (self.r1 * np.abs(t1) ** 2 + self.r3 * np.abs(t3) ** 2)

        return self.output_from_vctrl(f, s_volts)

    def output_from_edges(self, f, jitter_s):
        """Output phase noise of a white timing jitter (s rms) on every REF or DIV edge, a
        sampled source: 2 n^2 T |G / (1 + L)|^2 (2 pi f_ref sigma)^2, one-sided."""
        h = self.jitter_transfer(self.off_multiples(f))
        theta = 2 * np.pi * self.f_ref * jitter_s
        return 2 * self.n ** 2 * self.period * np.abs(h) ** 2 * theta ** 2
