"""Closed-form tuning range and gain of the CML delay cell"""
import math

# Equations (1) to (9) of "A Multiphase PLL for 10 Gb/s Links in SOI CMOS Technology",
# section II.


class NoRange(ValueError):
    """The clamp never conducts, so the closed form gives no tuning range."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def load_capacitance(width, length, cox):
    """C_L = 2/3 W L Cox of the next cell's input pair, in saturation (equation 2)."""
    _positive(width=width, length=length, cox=cox)
    return 2 / 3 * width * length * cox


def oscillation_frequency(r_load, c_load, stages):
    """f = 1 / (2 N R_L C_L) (equation 1)."""
    _positive(r_load=r_load, c_load=c_load, stages=stages)
    return 1 / (2 * stages * r_load * c_load)


def load_resistance_max(vdd, v_cm, i_tail):
    """R_L,max = (V_dd - V_CM) / (I_ss / 2): no triode current, the clamp alone (equation 6)."""
    _positive(vdd=vdd, v_cm=v_cm, i_tail=i_tail)
    if v_cm >= vdd:
        raise ValueError("the common-mode level must be under VDD")
    return (vdd - v_cm) / (i_tail / 2)


def load_resistance_min(vth_clamp, i_tail):
    """R_L,min = |V_th| of the clamp / (I_ss / 2): the triode pair fully on (equation 7)."""
    _positive(vth_clamp=vth_clamp, i_tail=i_tail)
    return vth_clamp / (i_tail / 2)


def tuning_range(i_tail, stages, c_load, vth_clamp, vdd, v_cm):
    """Tuning range (Hz) = I_ss/2 / (2 N C_L) (1/|V_th| - 1/(V_dd - V_CM)) (equations 3 and 8)."""
    _positive(i_tail=i_tail, stages=stages, c_load=c_load, vth_clamp=vth_clamp, vdd=vdd, v_cm=v_cm)
    if v_cm >= vdd:
        raise ValueError("the common-mode level must be under VDD")
    if vth_clamp >= vdd - v_cm:
        raise NoRange(f"the clamp's |Vth| ({vth_clamp:.3f} V) is not under VDD - V_CM ({vdd - v_cm:.3f} V), "
                      "so the clamp never conducts and the range is empty")
    return (i_tail / 2) / (2 * stages * c_load) * (1 / vth_clamp - 1 / (vdd - v_cm))


def vco_gain(range_hz, vdd, vdsat_n, vdsat_p, alpha):
    """K (Hz/V) = tuning range / (V_dd - v_dsat,n - v_dsat,p) x alpha, where the control swings
    between the pump's saturation limits and alpha is the level control's gain reduction
    (equation 9)."""
    _positive(range_hz=range_hz, vdd=vdd, vdsat_n=vdsat_n, vdsat_p=vdsat_p, alpha=alpha)
    span = vdd - vdsat_n - vdsat_p
    if span <= 0:
        raise ValueError("the saturation voltages leave no control range")
    return range_hz / span * alpha


def error_pct(estimate, measured):
    """The estimate's error against the bench (%)."""
    _positive(measured=measured)
    if not math.isfinite(estimate):
        raise ValueError(f"estimate {estimate!r} is not a number")
    return 100 * (estimate / measured - 1)
