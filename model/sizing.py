"""Closed-form tuning range and gain of the CML delay cell"""
import math

# Equations (1) to (3) of "A Multiphase PLL for 10 Gb/s Links in SOI CMOS Technology",
# section II, hold for this cell. Its equations (5) to (8) set the loads at the ends of the
# range from a clamp that conducts at the top of the swing, and the clamp of this cell stays
# off, so the load is read here from the devices on the output node at each end of the
# control. Equation (9) takes its span from the pump's saturation limits and the level
# control as a separate factor. Here the gain is read between the window's edges, where the
# operating point already holds the level control's mapping onto the triode gates.


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def _conductance(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be a conductance of zero or more, not {value!r}")


def oscillation_frequency(r_load, c_load, stages):
    """f = 1 / (2 N R_L C_L) (equation 1)."""
    _positive(r_load=r_load, c_load=c_load, stages=stages)
    return 1 / (2 * stages * r_load * c_load)


def tuning_range(r_min, r_max, c_load, stages):
    """Tuning range (Hz) = 1 / (2 N C_L) (1/R_L,min - 1/R_L,max) (equation 3). It comes out
    negative if the load at the top of the control is the larger one."""
    _positive(r_min=r_min, r_max=r_max, c_load=c_load, stages=stages)
    return (1 / r_min - 1 / r_max) / (2 * stages * c_load)


def clamp_conducts(vdd, v_cm, vth_clamp):
    """Whether the diode clamp conducts at the output's common mode: VDD - V_CM above its |Vth|."""
    _positive(vdd=vdd, v_cm=v_cm, vth_clamp=vth_clamp)
    if v_cm >= vdd:
        raise ValueError(f"the common mode ({v_cm:.3f} V) must be under VDD ({vdd:.3f} V)")
    return vdd - v_cm > vth_clamp


def load_resistance(g_triode, g_clamp, g_output, clamp_on):
    """R_L of one output: the triode device's on-resistance (1/gds) in parallel with the
    clamp's 1/(gm + gds) where it conducts and the output resistance of the band bank and the
    input pair (their gds), all at the operating point."""
    for name, value in (("g_triode", g_triode), ("g_clamp", g_clamp), ("g_output", g_output)):
        _conductance(name, value)
    total = g_triode + g_output + (g_clamp if clamp_on else 0.0)
    if total <= 0:
        raise ValueError("the output node has no conductance to the supply")
    return 1 / total


def window_gain(range_hz, v_low, v_high):
    """K (Hz/V) = the tuning range between the window's edges over the window's width."""
    for name, value in (("range_hz", range_hz), ("v_low", v_low), ("v_high", v_high)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a number, not {value!r}")
    if v_high <= v_low:
        raise ValueError(f"the window's top ({v_high} V) must be above its bottom ({v_low} V)")
    return range_hz / (v_high - v_low)


def error_pct(estimate, measured):
    """The estimate's error against the bench (%)."""
    _positive(measured=measured)
    if not (isinstance(estimate, (int, float)) and math.isfinite(estimate)):
        raise ValueError(f"estimate {estimate!r} is not a number")
    return 100 * (estimate / measured - 1)
