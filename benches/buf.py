"""Output buffer duty bench"""
import time

import numpy as np

from duty import duty_pct, edges
from ring import T_START, V_MID, run_ring_points
from spice import BenchError, frequency, time_average

TARGET_HZ = 1e9
BANDS = 16

# VCTRL stays at 0.70 V, VMID's nominal, where the band search holds it, and the ring is not
# retuned onto 1 GHz. At ss the top band at VMID mostly runs under 1 GHz, and the duty is
# read there, on band 15.
# A sample's header turns the kit's mismatch on, one draw a device instance. The buffer's pairs
# are single multi-finger devices. The joined extraction of the VCO has one instance a device,
# its fingers as one finger multiplied, with mult set so that its draw has the spread of
# their total area.

# The band nearest 1 GHz at VMID on the extracted VCO at each corner's own point, without
# mismatch, from a hand run of the ring bench's pass at VMID. It is only a first guess: the bench checks both
# neighbours and walks on while a neighbour is nearer.
GUESS = {"tt": 13, "ss": 15, "ff": 6}
GUESS_OTHER = 8

# Run lengths. The ring starts from its initial condition. The band checks read frequency
# alone after T_START, as the ring bench does; the duty run is read after SETTLE, by when
# its duty no longer moves (halves of a 30-cycle window agreed within 0.001 %).
SETTLE = 5e-9
CYCLES = 24
CHECK_CYCLES = 7
SLOWEST_CHECK_HZ = 0.8e9
STEP_MARGIN = 1.05


def duty_point(band, corner, f_found):
    """A run with CYCLES whole cycles after SETTLE, at 50 steps a cycle or more, at a band whose
    check ran at f_found (Hz)."""
    t_stop = SETTLE + 1.1 * CYCLES / f_found
    return (band, V_MID, corner.temp, corner.vdd, t_stop, STEP_MARGIN * f_found, False)


def check_point(band, corner):
    """A short run that reads the band's frequency, CHECK_CYCLES cycles even at 0.8 GHz."""
    return (band, V_MID, corner.temp, corner.vdd, T_START + CHECK_CYCLES / SLOWEST_CHECK_HZ, TARGET_HZ, False)


def nearest(found, target=TARGET_HZ):
    """The band of {band: Hz} nearest the target."""
    return min(found, key=lambda band: abs(found[band] - target))


def next_band(found, target=TARGET_HZ, bands=BANDS):
    """The band still to check, or None once the nearest band's neighbour on the target's side
    is checked or out of range. Bands rise with their code. A jump by the mean band step
    over the checked bands comes first: mismatch moves a band by up to three steps."""
    if not found:
        raise BenchError("no band frequency to search from")
    best = nearest(found, target)
    direction = 1 if found[best] < target else -1
    if best + direction in found or not 0 <= best + direction < bands:
        return None
    low, high = min(found), max(found)
    step_hz = (found[high] - found[low]) / (high - low) if high > low else 0.0
    if step_hz <= 0:
        return best + direction
    jump = min(max(best + round((target - found[best]) / step_hz), 0), bands - 1)
    if jump in found or (jump - best) * direction <= 0:
        return best + direction
    return jump


def lane_duties(t, clkp, clkn, t_from):
    """Duty at the lanes after t_from, in %: the differential clock through zero, and each
    side through its own mean."""
    keep = t >= t_from
    t, clkp, clkn = t[keep], clkp[keep], clkn[keep]
    if len(t) < 3:
        raise BenchError(f"the run holds no lane waveform after {t_from * 1e9:.1f} ns")
    differential = duty_pct(t, clkp - clkn, cycles=CYCLES)

    # Take each side's mean over whole cycles: a part cycle at the window's end moved the
    # single-ended duty by 0.3 % of a period.
    rising, _ = edges(t, clkp - clkn)
    first, last = rising[0], rising[-1]
    return dict(duty=differential,
                duty_p=duty_pct(t, clkp, level=time_average(t, clkp, first, last), cycles=CYCLES),
                duty_n=duty_pct(t, clkn, level=time_average(t, clkn, first, last), cycles=CYCLES))


def lane_swing(t, clkp, clkn, t_from):
    """Single-ended peak-to-peak swing at the lanes after t_from, the lesser side's."""
    keep = t >= t_from
    if keep.sum() < 2:
        raise BenchError("a swing window holds no points")
    return min(np.ptp(clkp[keep]), np.ptp(clkn[keep]))


def bench_buf(corner):
    start = time.monotonic()

    # Find the band nearest 1 GHz at VMID with short runs: the guess and its neighbours in one
    # session, then one band a session where another is nearer (next_band)
    guess = GUESS.get(corner.name, GUESS_OTHER)
    bands = [b for b in (guess - 1, guess, guess + 1) if 0 <= b < BANDS]
    found = {p["band"]: p["f"] for p in run_ring_points(corner, [check_point(b, corner) for b in bands], "bands")}
    print("* bands at VMID: " + ", ".join(f"{b} {found[b] / 1e6:.1f} MHz" for b in sorted(found)))
    while (band := next_band(found)) is not None:
        found[band] = run_ring_points(corner, [check_point(band, corner)], f"band{band}")[0]["f"]
        print(f"* band {band} at VMID: {found[band] / 1e6:.1f} MHz")
    band = nearest(found)
    print(f"* band {band} is nearest 1 GHz at {found[band] / 1e6:.1f} MHz")

    # duty run at that band
    run = run_ring_points(corner, [duty_point(band, corner, found[band])], "duty")[0]

    # read the lanes
    t = run["t"]
    f = frequency(t, run["x"], t_from=SETTLE)
    duties = lane_duties(t, run["clkp"], run["clkn"], SETTLE)
    print(f"* {time.monotonic() - start:.0f} s for the runs at {corner.name}, {corner.temp:g} C, {corner.vdd:g} V")
    print(f"band = {band}")
    print(f"f_mhz = {f / 1e6:.2f}")
    print(f"swing_v = {lane_swing(t, run['clkp'], run['clkn'], SETTLE):.4f}")
    print(f"duty_p_pct = {duties['duty_p']:.3f}")
    print(f"duty_n_pct = {duties['duty_n']:.3f}")
    print(f"duty_pct = {duties['duty']:.3f}")
