"""Loop figures at one corner"""
import math

import numpy as np

from . import jitter
from .params import SECTIONS as SECTIONS_ALL, parse
from .pumptable import read_table
from .search import worst_lock
from .usage import bands_in_use, gain_points, lock_vctrl, REFERENCES
from .zdomain import LoopModel

GRID = np.geomspace(jitter.BAND[0], jitter.BAND[1], 161)
SOURCES = ("ring", "bias", "tuning", "pump", "filter", "edges")
LABELS = {"ring": "ring thermal and flicker", "bias": "VCO bias and band bank", "tuning": "level control and tuning path",
          "pump": "charge pump", "filter": "filter resistors R1, R3", "edges": "divider and PFD edges"}
ESTIMATE = ("* jitter and phase noise are estimates from simulated sensitivities and device noise: "
            "ngspice has no periodic noise analysis and its devices are silent in transient")


class ModelError(Exception):
    """A figure the model cannot compute from this parameter file."""


def power_law(f, s):
    """A density given on a grid, as a function: power law between grid points and the end
    segments' power laws beyond them."""
    logf, logs = np.log(np.asarray(f, float)), np.log(np.asarray(s, float))
    if len(logf) < 2 or np.any(np.diff(logf) <= 0) or not np.all(np.isfinite(logs)):
        raise ModelError("a noise density is not a positive function of rising frequencies")

    def at(x):
        lx = np.log(np.asarray(x, float))
        inside = np.interp(lx, logf, logs)
        low = logs[0] + (lx - logf[0]) * (logs[1] - logs[0]) / (logf[1] - logf[0])
        high = logs[-1] + (lx - logf[-1]) * (logs[-1] - logs[-2]) / (logf[-1] - logf[-2])
        return np.exp(np.where(lx < logf[0], low, np.where(lx > logf[-1], high, inside)))

    return at


class Noise:
    """The noise section of a parameter file, per band and per code."""

    def __init__(self, params):
        section = params.noise
        if not section or "bands" not in section:
            raise ModelError("the parameter file has no noise section")
        self.f = np.asarray(section["f_hz"], float)
        self.bands = {int(b): v for b, v in section["bands"].items()}
        self.pump = {int(c): power_law(self.f, s) for c, s in section["pump_s_i"].items()}
        self.edges_s = math.hypot(section["pfd_jitter_s"], section["div_jitter_s"])
        self.pfd_s, self.div_s = section["pfd_jitter_s"], section["div_jitter_s"]

    def band_density(self, band, key):
        """A band's density, interpolated in log between the two measured bands around it (the
        nearest measured band outside them), with the frequency it was measured at."""
        measured = sorted(self.bands)
        lo = max([b for b in measured if b <= band], default=measured[0])
        hi = min([b for b in measured if b >= band], default=measured[-1])
        a, b = self.bands[lo], self.bands[hi]
        w = 0.0 if hi == lo else (band - lo) / (hi - lo)
        s = np.exp((1 - w) * np.log(np.asarray(a[key], float)) + w * np.log(np.asarray(b[key], float)))
        f0 = math.exp((1 - w) * math.log(a["f0_hz"]) + w * math.log(b["f0_hz"]))
        return power_law(np.asarray(a["f_hz"], float), s), f0


def output_noise(params, noise, model, band, code, carrier):
    """Output phase noise (rad^2/Hz) of each source on GRID for one band, code and reference.
    Ring-side densities are scaled from the frequency they were measured at to the carrier."""
    ring, f0 = noise.band_density(band, "ring_isf_s_phi")
    tails, _ = noise.band_density(band, "ring_tail_s_phi")
    bias, _ = noise.band_density(band, "bias_s_phi")
    level, _ = noise.band_density(band, "level_s_phi")
    scale = (carrier / f0) ** 2
    if code not in noise.pump:
        raise ModelError(f"no pump noise for code {code}")
    duty = params.pfd_reset_s * model.f_ref
    return {
        "ring": model.output_from_ring(GRID, lambda x: scale * (ring(x) + tails(x))),
        "bias": model.output_from_ring(GRID, lambda x: scale * bias(x)),
        "tuning": model.output_from_ring(GRID, lambda x: scale * level(x)),
        "pump": model.output_from_pump(GRID, lambda x: duty * noise.pump[code](x)),
        "filter": model.output_from_resistors(GRID, params.temp_c),
        "edges": model.output_from_edges(GRID, noise.edges_s),
    }


def loop_figures(params, table, used, problems):
    """Bandwidth, peaking and phase margin for every band in use with its code, at both
    references and over the band's gain where it locks. A band that tunes backwards where it
    locks has no loop to judge: it goes into `problems`."""
    rows = []
    for band, targets in sorted(used.items()):
        code = table[band]
        if code not in params.pump:
            raise ModelError(f"band {band} takes pump code {code}, which this corner's pump bench did not measure")
        icp = sum(params.icp(code)) / 2
        gains = gain_points(params, band, targets)
        if min(gains) <= 0:
            problems.append(f"band {band} tunes backwards where it locks ({min(gains) / 1e6:.0f} MHz/V)")
            continue
        for f_ref in REFERENCES:
            for kvco in gains:
                model = LoopModel(params.filter, icp, kvco, params.n_div, f_ref, params.tuning)
                pm, fc = model.phase_margin()
                rows.append(dict(band=band, code=code, f_ref=f_ref, kvco=kvco, icp=icp, bw=model.bandwidth(),
                                 peaking=model.peaking_db(), pm=pm, fc=fc))
    return rows


def jitter_figures(params, table, used, noise):
    """Integrated jitter by source for every band in use, at its lowest and highest target
    (bands that tune backwards there left out)."""
    rows = []
    for band, targets in sorted(used.items()):
        if min(gain_points(params, band, targets)) <= 0:
            continue
        code = table[band]
        icp = sum(params.icp(code)) / 2
        for target in sorted({min(targets), max(targets)}):
            f_ref = target / params.n_div
            kvco = params.kvco(band, lock_vctrl(params, band, target))
            model = LoopModel(params.filter, icp, kvco, params.n_div, f_ref, params.tuning)
            spectra = output_noise(params, noise, model, band, code, target)
            share = {k: jitter.rms_seconds(GRID, s, target) for k, s in spectra.items()}
            total = jitter.rms_seconds(GRID, sum(spectra.values()), target)
            rows.append(dict(band=band, code=code, target=target, total=total, share=share, spectra=spectra))
    return rows


def band_pn(data, at=1e6):
    """Free-running phase noise L (dBc/Hz) of one measured band at an offset: the ring, its
    tails, its bias and band bank, and its level control with VCTRL held still."""
    keys = ("ring_isf_s_phi", "ring_tail_s_phi", "bias_s_phi", "level_s_phi")
    s = sum(power_law(data["f_hz"], data[k])(at) for k in keys)
    return 10 * math.log10(float(s) / 2)


def free_running_pn(params, noise, at=1e6):
    """The same at the measured band nearest 1 GHz, VCTRL held still."""
    band = min(noise.bands, key=lambda b: abs(noise.bands[b]["f0_hz"] - 1e9))
    return band, band_pn(noise.bands[band], at)


def run(data, work, out=print):
    """Every figure of the model bench from a parameter dictionary; writes the plot in work."""
    from .plots import phase_noise_by_source
    noisy = "noise_failed" not in data and "noise_left_out" not in data
    params = parse(data) if noisy else parse(data, need=tuple(k for k in SECTIONS_ALL if k != "noise"))
    try:
        table = read_table()
    except FileNotFoundError:
        raise ModelError("no pump-code table (model/pump_table.json): make one with model/pumptable.py") from None
    used = bands_in_use(params)
    out(f"* corner {params.corner}, {params.temp_c:g} C, {params.vdd_v:g} V; bands in use "
        + ", ".join(f"{b} (code {table[b]}, {min(t) / 1e6:.0f} to {max(t) / 1e6:.0f} MHz)" for b, t in sorted(used.items())))

    if params.tuning is not None:
        out(f"* control path: {100 * params.tuning['direct']:.1f} % of a VCTRL step at once, "
            + ", ".join(f"{100 * b['share']:.1f} % through "
                        + (f"a {b['resonance'][0] / 1e6:.1f} MHz section of damping {b['resonance'][1]:.2f} and "
                           if b.get("resonance") else "")
                        + "poles of " + " and ".join(f"{t * 1e9:.2f}" for t in b["tau_s"]) + " ns"
                        for b in params.tuning["branches"]))
    problems = []
    rows = loop_figures(params, table, used, problems)
    if not rows:
        raise ModelError("no band in use has a loop to judge: " + "; ".join(problems))
    for r in rows:
        out(f"* band {r['band']:2d} code {r['code']:2d} at {r['f_ref'] / 1e6:.1f} MHz: Kvco {r['kvco'] / 1e6:.0f} MHz/V, "
            f"Icp {r['icp'] * 1e6:.1f} uA, bandwidth {r['bw'] / 1e6:.2f} MHz, peaking {r['peaking']:.2f} dB, "
            f"phase margin {r['pm']:.1f} deg at {r['fc'] / 1e6:.2f} MHz")
    if noisy:
        noise = Noise(params)
        jrows = jitter_figures(params, table, used, noise)
        out(ESTIMATE)
        for r in jrows:
            out(f"* band {r['band']:2d} at {r['target'] / 1e6:.0f} MHz: jitter {r['total'] * 1e12:.2f} ps; "
                + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in r["share"].items()))
        worst_jitter = max(jrows, key=lambda r: r["total"])
        pn_band, pn = free_running_pn(params, noise)
    lock, runs = worst_lock(params, table, params.bias_settle_s)
    if lock is not None:
        out(f"* slowest lock: {lock['target'] / 1e6:.1f} MHz on band {lock['band']} (counts {lock['counts']}): "
            f"start {lock['start_s'] * 1e6:.2f} us, search {lock['search_s'] * 1e6:.2f} us, "
            f"LOCKED {lock['detect_s'] * 1e6:.2f} us and settled {lock['settle_s'] * 1e6:.2f} us after the loop closes")
    if noisy:
        phase_noise_by_source(worst_jitter, work / "phase_noise.png",
                              f"{params.corner}, {params.temp_c:g} C, band {worst_jitter['band']}, "
                              f"{worst_jitter['target'] / 1e6:.0f} MHz (estimate from device noise)")
        out(f"* wrote {work / 'phase_noise.png'}")

    spread = data.get("spread", {})
    out(f"bw_min_mhz = {min(r['bw'] for r in rows) / 1e6:.4f}")
    out(f"bw_max_mhz = {max(r['bw'] for r in rows) / 1e6:.4f}")
    out(f"peaking_db = {max(r['peaking'] for r in rows):.4f}")
    out(f"phase_margin_deg = {min(r['pm'] for r in rows):.3f}")
    if noisy:
        out(ESTIMATE)
        out(f"jitter_ps = {worst_jitter['total'] * 1e12:.4f}")
        for k in SOURCES:
            out(f"jitter_{k}_ps = {worst_jitter['share'][k] * 1e12:.4f}")
        out(f"* pn_1mhz_dbc: the free-running VCO at band {pn_band} ({noise.bands[pn_band]['f0_hz'] / 1e6:.0f} MHz), "
            "ring, tails, bias and level control, VCTRL held still")
        out(f"pn_1mhz_dbc = {pn:.3f}")
        out(f"pfd_jitter_ps = {noise.pfd_s * 1e12:.5f}")
        out(f"div_jitter_ps = {noise.div_s * 1e12:.5f}")
    else:
        why = (f"the noise runs failed ({data['noise_failed']})" if "noise_failed" in data
               else f"the noise runs were left out ({data['noise_left_out']})")
        out(f"* jitter_ps and pn_1mhz_dbc not printed: {why}")
    if "up_down_pct" in spread:
        out(f"pump_up_down_pct = {spread['up_down_pct']:.3f}")
        out(f"pump_nominal_pct = {spread['nominal_pct']:.3f}")
    if "fit_error" in data.get("filter", {}):
        out(f"filter_fit_err_pct = {100 * data['filter']['fit_error']:.4f}")
    out(f"pfd_reset_ps = {params.pfd_reset_s * 1e12:.2f}")
    out(f"bias_settle_us = {params.bias_settle_s * 1e6:.4f}")
    # A target that never locks leaves lock_us unprinted, so the lock row fails as unmeasured
    # while the other rows are still judged.
    if lock is None:
        failed = [r for r in runs if r["lock_s"] is None]
        out(f"* lock_us not printed: the model did not lock for {len(failed)} of {len(runs)} runs (first: "
            f"{failed[0]['target'] / 1e6:.1f} MHz on band {failed[0]['band']}, LOCKED "
            f"{'rose' if failed[0]['locked'] else 'never rose'}, phase "
            f"{'settled' if failed[0]['settled'] else 'never settled'})")
    else:
        out(f"lock_us = {lock['lock_s'] * 1e6:.4f}")
    if problems:
        raise ModelError("; ".join(problems))
    if not noisy:
        return dict(rows=rows, jitter=None, lock=lock, runs=runs, pn=None)
    return dict(rows=rows, jitter=jrows, lock=lock, runs=runs, pn=(pn_band, pn))
