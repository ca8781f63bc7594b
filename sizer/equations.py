import math
import numbers

import sympy as sp

# symbols
C, R, I, V, t, f_c = sp.symbols("C R I V t f_c", positive=True)
x = sp.Symbol("x", real=True)
V_thr = sp.Symbol("V_thr", positive=True)
V_out, x_rise, x_fall, t_pulse = sp.symbols("V_out x_rise x_fall t_pulse")
W_4, L_4, W_8, L_8 = sp.symbols("W_4 L_4 W_8 L_8", positive=True)
V_O, V_O1, V_O2 = sp.symbols("V_O V_O1 V_O2", real=True)
sigma_O, sigma_O1, sigma_O2 = sp.symbols("sigma_O sigma_O1 sigma_O2", nonnegative=True)
A_1 = sp.Symbol("A_1", positive=True)
A, W, L, m = sp.symbols("A W L m", positive=True)
sigma, sigma_V, sigma_beta, sigma_R = sp.symbols("sigma sigma_V sigma_beta sigma_R", nonnegative=True)
I_gm = sp.Symbol("I/g_m", positive=True)
t_res, t_range, n = sp.symbols("t_res t_range n", positive=True)
G, V_1, V_2, t_1, t_2 = sp.symbols("G V_1 V_2 t_1 t_2", real=True)
E_tau = sp.Symbol("E_tau", real=True)
C_n, t_0 = sp.symbols("C_n t_0", nonnegative=True)
A_d, s_x = sp.symbols("A_d s_x", positive=True)
S_q, G_w, t_d = sp.symbols("S_q G_w t_d", real=True)

SYMBOLS = {
    "capacitance": C,
    "resistance": R,
    "current": I,
    "swing": V,
    "rise_time": t,
    "charge_time": t,
    "frequency": f_c,
    "elapsed": x,
    "threshold": V_thr,
    "bias_width": W_4,
    "mirror_width": W_8,
    "mirror_length": L_8,
    "first_offset": V_O1,
    "second_offset": V_O2,
    "first_sigma": sigma_O1,
    "second_sigma": sigma_O2,
    "first_gain": A_1,
    "coefficient": A,
    "width": W,
    "length": L,
    "multiplier": m,
    "i_over_gm": I_gm,
    "sigma_beta": sigma_beta,
    "sigma_load": sigma_R,
    "half_range": t_range,
    "bits": n,
    "first_voltage": V_1,
    "second_voltage": V_2,
    "first_time": t_1,
    "second_time": t_2,
    "node_capacitance": C_n,
    "fixed_delay": t_0,
    "area": A_d,
    "slope": s_x,
}

plateau = R * C * V / t
peak = plateau * (1 - sp.exp(-t / (R * C)))
rise_crossing = -R * C * sp.log(1 - V_thr / plateau)
fall_crossing = t + R * C * sp.log(peak / V_thr)

# the filter node also carries C_n to ground, which slows the response to R (C + C_n) but leaves
# the plateau at R C dV/dt
loaded_tau = R * (C + C_n)
loaded_peak = plateau * (1 - sp.exp(-t / loaded_tau))
loaded_width = (t + loaded_tau * sp.log(loaded_peak / V_thr)) + loaded_tau * sp.log(1 - V_thr / plateau)
crossing_slope = (plateau - V_thr) / loaded_tau

# a comparator that trips once its overdrive has integrated to A_d after the crossing, and then
# switches a fixed t_0 later, lags a ramp of slope s by t_0 + sqrt(2 A_d / s)
ramp_delay = t_0 + sp.sqrt(2 * A_d / s_x)

EQUATIONS = {
    "charge_current": sp.Eq(I, C * V / t),
    "capacitor_voltage": sp.Eq(V, I * t / C),
    "highpass_resistance": sp.Eq(R, 1 / (2 * sp.pi * f_c * C)),
    "corner_frequency": sp.Eq(f_c, 1 / (2 * sp.pi * R * C)),
    "ramp_plateau": sp.Eq(V_out, plateau),
    "ramp_peak": sp.Eq(V_out, peak),
    "ramp_response": sp.Eq(V_out, sp.Piecewise(
        (0, x < 0),
        (plateau * (1 - sp.exp(-x / (R * C))), x <= t),
        (peak * sp.exp(-(x - t) / (R * C)), True),
    )),
    "rise_crossing": sp.Eq(x_rise, rise_crossing),
    "fall_crossing": sp.Eq(x_fall, fall_crossing),
    "pulse_width": sp.Eq(t_pulse, fall_crossing - rise_crossing),
    "rise_time_error_per_tau": sp.Eq(
        E_tau, R * sp.diff(fall_crossing - rise_crossing, R) / sp.diff(fall_crossing - rise_crossing, t)),
    "cascode_bias_ratio": sp.Eq(W_4 / L_4, W_8 / (4 * L_8)),
    "cascode_bias_length": sp.Eq(L_4, 4 * L_8 * W_4 / W_8),
    "two_stage_offset": sp.Eq(V_O, -V_O1 - V_O2 / A_1),
    "two_stage_sigma": sp.Eq(sigma_O, sp.sqrt(sigma_O1**2 + (sigma_O2 / A_1) ** 2)),
    "pelgrom_sigma": sp.Eq(sigma, sp.sqrt(2) * A / sp.sqrt(W * L * m)),
    "beta_offset": sp.Eq(sigma_V, I_gm * sigma_beta),
    "load_offset": sp.Eq(sigma_V, I_gm * sigma_R),
    "trim_resolution": sp.Eq(t_res, 2 * t_range / 2**n),
    "trim_resolution_end_codes": sp.Eq(t_res, 2 * t_range / (2**n - 1)),
    "rise_time_gain": sp.Eq(G, (V_2 - V_1) / (t_2 - t_1)),
    "charge_slope": sp.Eq(S_q, I / C),
    "loaded_width_slope": sp.Eq(G_w, sp.diff(loaded_width, t)),
    "rise_crossing_slope": sp.Eq(s_x, crossing_slope),
    "ramp_delay": sp.Eq(t_d, ramp_delay),
    "delayed_width_slope": sp.Eq(
        G_w, sp.diff(loaded_width - ramp_delay.subs(s_x, crossing_slope), t)),
}


TAU_ERROR = sp.lambdify((R, C, V, t, V_thr), EQUATIONS["rise_time_error_per_tau"].rhs, "math")
LOADED_WIDTH_SLOPE = sp.lambdify((R, C, C_n, V, t, V_thr), EQUATIONS["loaded_width_slope"].rhs, "math")
DELAYED_WIDTH_SLOPE = sp.lambdify((R, C, C_n, V, t, V_thr, A_d), EQUATIONS["delayed_width_slope"].rhs, "math")


# argument checks

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def not_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise ValueError(f"{name} must be zero or more, not {value!r}")
    return value


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be 1 or more, not {value!r}")
    return int(value)


# charge and capacitor voltage

def charge_current(*, capacitance, swing, rise_time):
    """I = C dV/dt for a linear edge, eq. 6.9 to 6.11."""
    slope = number("swing", swing) / positive("rise_time", rise_time)
    return positive("capacitance", capacitance) * slope


def capacitor_voltage(*, current, charge_time, capacitance):
    """V = I t / C, eq. 6.33."""
    charge = number("current", current) * not_negative("charge_time", charge_time)
    return charge / positive("capacitance", capacitance)


# first-order high-pass

def highpass_resistance(*, frequency, capacitance):
    """R = 1 / (2 pi fc C), eq. 6.16."""
    return 1 / (2 * math.pi * positive("frequency", frequency) * positive("capacitance", capacitance))


def corner_frequency(*, resistance, capacitance):
    """fc = 1 / (2 pi R C), eq. 6.16."""
    return 1 / (2 * math.pi * positive("resistance", resistance) * positive("capacitance", capacitance))


def ramp_plateau(*, resistance, capacitance, swing, rise_time):
    """steady state R C dV/dt of a ramp that is long against R C, eq. 6.17 and 6.18."""
    tau = positive("resistance", resistance) * positive("capacitance", capacitance)
    return tau * number("swing", swing) / positive("rise_time", rise_time)


def ramp_peak(*, resistance, capacitance, swing, rise_time):
    """exact output at the end of a ramp of the given swing and rise time."""
    tau = positive("resistance", resistance) * positive("capacitance", capacitance)
    rise_time = positive("rise_time", rise_time)
    return -tau * number("swing", swing) / rise_time * math.expm1(-rise_time / tau)


def ramp_response(*, resistance, capacitance, swing, rise_time, elapsed):
    """exact output at a time elapsed since the ramp started, zero before it."""
    tau = positive("resistance", resistance) * positive("capacitance", capacitance)
    rise_time = positive("rise_time", rise_time)
    elapsed = number("elapsed", elapsed)
    height = tau * number("swing", swing) / rise_time
    if elapsed < 0:
        return 0.0
    if elapsed <= rise_time:
        return -height * math.expm1(-elapsed / tau)
    return -height * math.expm1(-rise_time / tau) * math.exp(-(elapsed - rise_time) / tau)


def threshold_crossings(*, resistance, capacitance, swing, rise_time, threshold):
    """times at which the ramp response rises through and falls back through a threshold.

    Returns None when the pulse stays below the threshold. The swing and the threshold are
    magnitudes, because a falling edge gives the same pulse with the opposite sign.
    """
    tau = positive("resistance", resistance) * positive("capacitance", capacitance)
    rise_time = positive("rise_time", rise_time)
    swing = positive("swing", swing)
    threshold = positive("threshold", threshold)

    height = tau * swing / rise_time
    top = -height * math.expm1(-rise_time / tau)
    if threshold > top:
        return None

    # at the top the rise formula can land a rounding step past the end of the ramp
    rising = min(-tau * math.log1p(-threshold / height), rise_time)
    falling = rise_time + tau * math.log(top / threshold)
    return rising, falling


def pulse_width(*, resistance, capacitance, swing, rise_time, threshold):
    """time that the ramp response spends above a threshold, None when it never gets there."""
    crossings = threshold_crossings(
        resistance=resistance, capacitance=capacitance, swing=swing,
        rise_time=rise_time, threshold=threshold,
    )
    if crossings is None:
        return None
    return crossings[1] - crossings[0]


def rise_time_error_per_tau(*, resistance, capacitance, swing, rise_time, threshold):
    """rise-time error of a pulse-width measurement per unit of relative R C change.

    The pulse width at the threshold moves with R C and with the rise time, so its change with
    ln(R C) is divided by its slope against rise time. Multiply by 0.01 for 1% of R C.
    """
    width = pulse_width(resistance=resistance, capacitance=capacitance, swing=swing,
                        rise_time=rise_time, threshold=threshold)
    if width is None:
        raise ValueError("threshold must lie below the pulse height")
    return TAU_ERROR(resistance, capacitance, swing, rise_time, threshold)


# high-swing cascode mirror

def cascode_bias_ratio(*, mirror_width, mirror_length):
    """W4/L4 of the cascode bias device, W8 / (4 L8), eq. 6.8 (6.7 with W7/L7 = W8/L8)."""
    return positive("mirror_width", mirror_width) / (4 * positive("mirror_length", mirror_length))


def cascode_bias_length(*, bias_width, mirror_width, mirror_length):
    """L4 for a given W4 from eq. 6.8, in the length unit of the arguments."""
    ratio = cascode_bias_ratio(mirror_width=mirror_width, mirror_length=mirror_length)
    return positive("bias_width", bias_width) / ratio


# comparator offset

def two_stage_offset(*, first_offset, second_offset, first_gain):
    """input offset -VO1 - VO2 / A1 of two cascaded stages, eq. 6.26."""
    second = number("second_offset", second_offset) / positive("first_gain", first_gain)
    return -number("first_offset", first_offset) - second


def two_stage_sigma(*, first_sigma, second_sigma, first_gain):
    """sigma of eq. 6.26 for independent stage offsets."""
    first_sigma = not_negative("first_sigma", first_sigma)
    second_sigma = not_negative("second_sigma", second_sigma)
    return math.hypot(first_sigma, second_sigma / positive("first_gain", first_gain))


def pelgrom_sigma(*, coefficient, width, length, multiplier=1):
    """sigma of a pair difference, sqrt(2) A / sqrt(W L m).

    Width and length are in um. A coefficient in V um gives volts (threshold), one in um as a
    fraction gives a fraction (current factor, 0.5 % um is 0.005).
    """
    area = positive("width", width) * positive("length", length) * count("multiplier", multiplier)
    return math.sqrt(2) * not_negative("coefficient", coefficient) / math.sqrt(area)


def beta_offset(*, i_over_gm, sigma_beta):
    """input-referred sigma of a current-factor mismatch, (I/gm) sigma_beta."""
    return positive("i_over_gm", i_over_gm) * not_negative("sigma_beta", sigma_beta)


def load_offset(*, i_over_gm, sigma_load):
    """input-referred sigma of a load-resistor mismatch, (I/gm) sigma_R/R."""
    return positive("i_over_gm", i_over_gm) * not_negative("sigma_load", sigma_load)


# trim resolution

def trim_resolution(*, half_range, bits):
    """2 t_range / 2^n, the step that section 8 uses."""
    return math.ldexp(2 * positive("half_range", half_range), -count("bits", bits))


def trim_resolution_end_codes(*, half_range, bits):
    """2 t_range / (2^n - 1), eq. 7.3 and 7.4, where the end codes sit on the range limits."""
    scale = math.ldexp(1.0, -count("bits", bits))
    return 2 * positive("half_range", half_range) * scale / (1 - scale)


# loop gain of section 8

def rise_time_gain(*, first_voltage, second_voltage, first_time, second_time):
    """capacitor voltage per second of rise time between two edges, section 8."""
    first_time = positive("first_time", first_time)
    second_time = positive("second_time", second_time)
    if first_time == second_time:
        raise ValueError(f"first_time and second_time must differ, both are {first_time!r}")
    step = number("second_voltage", second_voltage) - number("first_voltage", first_voltage)
    return step / (second_time - first_time)


# pulse width slope with a loaded filter node and a comparator delay

def charge_slope(*, current, capacitance):
    """capacitor voltage per unit of charge time, I / C."""
    return number("current", current) / positive("capacitance", capacitance)


def loaded_pulse(resistance, capacitance, node_capacitance, swing, rise_time, threshold):
    """checked arguments of a pulse on a loaded filter node that reaches the threshold."""
    resistance = positive("resistance", resistance)
    capacitance = positive("capacitance", capacitance)
    node_capacitance = not_negative("node_capacitance", node_capacitance)
    swing = positive("swing", swing)
    rise_time = positive("rise_time", rise_time)
    threshold = positive("threshold", threshold)
    tau = resistance * (capacitance + node_capacitance)
    top = -resistance * capacitance * swing / rise_time * math.expm1(-rise_time / tau)
    if threshold >= top:
        raise ValueError(f"threshold must lie below the pulse height of {top!r} V")
    return resistance, capacitance, node_capacitance, swing, rise_time, threshold


def loaded_width_slope(*, resistance, capacitance, node_capacitance, swing, rise_time, threshold):
    """change of pulse width per unit of rise time, filter node loaded by node_capacitance."""
    return LOADED_WIDTH_SLOPE(*loaded_pulse(resistance, capacitance, node_capacitance, swing, rise_time, threshold))


def rise_crossing_slope(*, resistance, capacitance, node_capacitance, swing, rise_time, threshold):
    """slope of the loaded pulse where it rises through the threshold, in V/s."""
    resistance, capacitance, node_capacitance, swing, rise_time, threshold = loaded_pulse(
        resistance, capacitance, node_capacitance, swing, rise_time, threshold)
    return (resistance * capacitance * swing / rise_time - threshold) / (resistance * (capacitance + node_capacitance))


def ramp_delay(*, fixed_delay, area, slope):
    """delay of an integrating comparator behind a ramp of the given slope, t_0 + sqrt(2 A / s)."""
    area = positive("area", area)
    slope = positive("slope", slope)
    return not_negative("fixed_delay", fixed_delay) + math.sqrt(2 * area / slope)


def delayed_width_slope(*, resistance, capacitance, node_capacitance, swing, rise_time, threshold, area):
    """change of the comparator's output pulse width per unit of rise time.

    The rising crossing is delayed by ramp_delay at the slope of the pulse there, which falls as the
    edge slows. The falling crossing has the slope threshold / (R (C + C_n)) for every edge, so its
    delay does not change with the rise time.
    """
    arguments = loaded_pulse(resistance, capacitance, node_capacitance, swing, rise_time, threshold)
    return DELAYED_WIDTH_SLOPE(*arguments, positive("area", area))
