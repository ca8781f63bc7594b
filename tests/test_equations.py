import inspect
import math

import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from sizer import equations as eq

FILTER = {"resistance": 16e3, "capacitance": 1e-12}
TAU = 16e-9


# values printed in the reference

def test_highpass_resistance_of_eq_6_16():
    resistance = eq.highpass_resistance(frequency=10e6, capacitance=1e-12)
    assert round(resistance / 1e3, 2) == 15.92


def test_charge_currents_of_eq_6_10_and_6_11():
    assert round(eq.charge_current(capacitance=1e-12, swing=1.0, rise_time=100e-9) / 1e-6) == 10
    assert round(eq.charge_current(capacitance=1e-12, swing=1.0, rise_time=10e-9) / 1e-6) == 100


def test_filter_swing_of_eq_6_17_and_6_18():
    assert round(eq.ramp_plateau(**FILTER, swing=1.0, rise_time=100e-9) / 1e-3) == 160
    assert round(eq.ramp_plateau(**FILTER, swing=1.0, rise_time=10e-9), 1) == 1.6


def test_capacitor_voltage_per_rise_time_of_section_8():
    gain = eq.rise_time_gain(first_voltage=1.15, second_voltage=1.85, first_time=10e-9, second_time=100e-9)
    assert round(gain * 1e-9 / 1e-3, 1) == 7.8

    swapped = eq.rise_time_gain(first_voltage=1.85, second_voltage=1.15, first_time=100e-9, second_time=10e-9)
    assert swapped == pytest.approx(gain, rel=1e-12)


def test_trim_resolution_of_section_8():
    assert round(eq.trim_resolution(half_range=100e-9, bits=8) / 1e-12, 2) == 781.25
    assert round(eq.trim_resolution(half_range=50e-9, bits=8) / 1e-12, 3) == 390.625


def test_trim_resolution_of_eq_7_3_and_7_4():
    assert round(eq.trim_resolution_end_codes(half_range=100e-9, bits=8) / 1e-12, 2) == 784.31
    assert round(eq.trim_resolution_end_codes(half_range=50e-9, bits=8) / 1e-12, 2) == 392.16


# values of the K1 plan

@pytest.mark.parametrize("rise_time, height", [(10e-9, 0.74), (50e-9, 0.31), (100e-9, 0.16)])
def test_pulse_height_at_end_of_ramp(rise_time, height):
    assert round(eq.ramp_peak(**FILTER, swing=1.0, rise_time=rise_time), 2) == height


def k1_offset(i_over_gm):
    pair = eq.pelgrom_sigma(coefficient=7e-3, width=10, length=4, multiplier=2)
    sigma_beta = eq.pelgrom_sigma(coefficient=0.005, width=10, length=4, multiplier=2)
    mobility = eq.beta_offset(i_over_gm=i_over_gm, sigma_beta=sigma_beta)
    loads = eq.load_offset(i_over_gm=i_over_gm, sigma_load=0.0039)

    second_pair = eq.pelgrom_sigma(coefficient=7e-3, width=12, length=2)
    second_pmos = eq.pelgrom_sigma(coefficient=4.5e-3, width=12, length=4) * 46.3 / 61.9
    second_mirror = eq.pelgrom_sigma(coefficient=7e-3, width=5, length=5) * 42.8 / 61.9
    second = math.hypot(second_pair, second_pmos, second_mirror)
    gain = 84.4e-6 * 59.5e3

    return {
        "pair": pair,
        "mobility": mobility,
        "loads": loads,
        "second_pair": second_pair,
        "second_pmos": second_pmos,
        "second_mirror": second_mirror,
        "second": second,
        "gain": gain,
        "second_at_input": eq.two_stage_sigma(first_sigma=0.0, second_sigma=second, first_gain=gain),
        "total": eq.two_stage_sigma(
            first_sigma=math.hypot(pair, mobility, loads), second_sigma=second, first_gain=gain
        ),
    }


def test_k1_offset_prediction():
    # the hand calculation rounds I/gm to 0.117 V before it multiplies
    parts = k1_offset(i_over_gm=0.117)
    millivolt = {name: value / 1e-3 for name, value in parts.items()}

    assert round(millivolt["pair"], 3) == 1.107
    assert round(millivolt["mobility"], 3) == 0.092
    assert round(millivolt["loads"], 3) == 0.456
    assert round(millivolt["second_pair"], 2) == 2.02
    assert round(millivolt["second_pmos"], 2) == 0.69
    assert round(millivolt["second_mirror"], 2) == 1.37
    assert round(millivolt["second"], 2) == 2.54
    assert round(parts["gain"], 2) == 5.02
    assert round(millivolt["second_at_input"], 3) == 0.505
    assert round(millivolt["total"], 2) == 1.30


def test_k1_offset_with_unrounded_i_over_gm():
    parts = k1_offset(i_over_gm=9.9e-6 / 84.4e-6)
    assert round(parts["mobility"] / 1e-3, 3) == 0.093
    assert round(parts["loads"] / 1e-3, 3) == 0.457
    assert round(parts["total"] / 1e-3, 2) == 1.30


def test_two_stage_offset_signs():
    assert eq.two_stage_offset(first_offset=1e-3, second_offset=5e-3, first_gain=5.0) == pytest.approx(-2e-3)
    assert eq.two_stage_offset(first_offset=-1e-3, second_offset=5e-3, first_gain=5.0) == pytest.approx(0.0)


# ramp into the high-pass

def integrate(swing, rise_time, until):
    slope = swing / rise_time

    def during(time, state):
        return [slope - state[0] / TAU]

    def after(time, state):
        return [-state[0] / TAU]

    options = {"method": "DOP853", "rtol": 1e-11, "atol": 1e-15}
    ramp = solve_ivp(during, (0.0, min(until, rise_time)), [0.0], **options)
    if until <= rise_time:
        return ramp.y[0, -1]
    decay = solve_ivp(after, (rise_time, until), [ramp.y[0, -1]], **options)
    return decay.y[0, -1]


@pytest.mark.parametrize("elapsed", [7e-9, 25e-9])
def test_ramp_response_matches_integration(elapsed):
    exact = eq.ramp_response(**FILTER, swing=1.0, rise_time=10e-9, elapsed=elapsed)
    assert exact == pytest.approx(integrate(1.0, 10e-9, elapsed), rel=1e-6)


def test_ramp_response_decays_after_ramp():
    peak = eq.ramp_peak(**FILTER, swing=1.0, rise_time=50e-9)
    at_end = eq.ramp_response(**FILTER, swing=1.0, rise_time=50e-9, elapsed=50e-9)
    one_tau = eq.ramp_response(**FILTER, swing=1.0, rise_time=50e-9, elapsed=50e-9 + TAU)
    three_tau = eq.ramp_response(**FILTER, swing=1.0, rise_time=50e-9, elapsed=50e-9 + 3 * TAU)
    assert at_end == pytest.approx(peak, rel=1e-12)
    assert one_tau == pytest.approx(peak / math.e, rel=1e-12)
    assert three_tau == pytest.approx(peak * math.exp(-3), rel=1e-12)


def test_ramp_response_is_zero_before_ramp():
    assert eq.ramp_response(**FILTER, swing=1.0, rise_time=10e-9, elapsed=-1e-9) == 0.0
    assert eq.ramp_response(**FILTER, swing=1.0, rise_time=10e-9, elapsed=0.0) == 0.0


def test_ramp_plateau_is_limit_of_long_ramp():
    peak = eq.ramp_peak(**FILTER, swing=1.0, rise_time=1e-6)
    assert peak == pytest.approx(eq.ramp_plateau(**FILTER, swing=1.0, rise_time=1e-6), rel=1e-12)


# threshold crossings

def test_crossings_sit_on_threshold():
    rising, falling = eq.threshold_crossings(**FILTER, swing=1.0, rise_time=100e-9, threshold=0.05)
    assert 0 < rising < 100e-9 < falling
    for time in (rising, falling):
        level = eq.ramp_response(**FILTER, swing=1.0, rise_time=100e-9, elapsed=time)
        assert level == pytest.approx(0.05, rel=1e-9)
    width = eq.pulse_width(**FILTER, swing=1.0, rise_time=100e-9, threshold=0.05)
    assert width == pytest.approx(falling - rising, rel=1e-12)


def test_pulse_just_above_threshold_crosses_it():
    per_volt = eq.ramp_peak(**FILTER, swing=1.0, rise_time=50e-9)
    swing = 0.1 * (1 + 1e-6) / per_volt
    rising, falling = eq.threshold_crossings(**FILTER, swing=swing, rise_time=50e-9, threshold=0.1)
    assert rising < 50e-9 < falling
    assert falling - rising < 1e-12


def test_pulse_just_below_threshold_never_crosses_it():
    per_volt = eq.ramp_peak(**FILTER, swing=1.0, rise_time=50e-9)
    swing = 0.1 * (1 - 1e-6) / per_volt
    assert eq.threshold_crossings(**FILTER, swing=swing, rise_time=50e-9, threshold=0.1) is None
    assert eq.pulse_width(**FILTER, swing=swing, rise_time=50e-9, threshold=0.1) is None


def test_pulse_touching_threshold_has_zero_width():
    top = eq.ramp_peak(**FILTER, swing=1.0, rise_time=50e-9)
    crossings = eq.threshold_crossings(**FILTER, swing=1.0, rise_time=50e-9, threshold=top)
    assert crossings == pytest.approx((50e-9, 50e-9), rel=1e-9)


# loaded filter node and the comparator delay

def loaded_crossings(swing, rise_time, threshold, node_capacitance):
    """crossings of the threshold by an integration of (C + C_n) dv/dt = C dV/dt - v / R"""
    resistance, capacitance = FILTER["resistance"], FILTER["capacitance"]
    total = capacitance + node_capacitance

    def node(time, state):
        ramp = swing / rise_time if time < rise_time else 0.0
        return [(capacitance * ramp - state[0] / resistance) / total]

    options = {"method": "DOP853", "rtol": 1e-12, "atol": 1e-16, "dense_output": True}
    ramp = solve_ivp(node, (0.0, rise_time), [0.0], **options)
    decay = solve_ivp(node, (rise_time, rise_time + 20 * resistance * total), [ramp.y[0, -1]], **options)
    rising = brentq(lambda time: ramp.sol(time)[0] - threshold, 0.0, rise_time, xtol=1e-18)
    falling = brentq(lambda time: decay.sol(time)[0] - threshold, rise_time, decay.t[-1], xtol=1e-18)
    return rising, falling, ramp.sol(rising)[0]


@pytest.mark.parametrize("rise_time", [10e-9, 50e-9, 100e-9])
@pytest.mark.parametrize("node_capacitance", [0.0, 0.2e-12])
def test_loaded_width_slope_matches_integration(rise_time, node_capacitance):
    step = 0.05e-9
    widths = []
    for edge in (rise_time - step, rise_time + step):
        rising, falling, _ = loaded_crossings(1.0, edge, 0.05, node_capacitance)
        widths.append(falling - rising)
    slope = (widths[1] - widths[0]) / (2 * step)
    exact = eq.loaded_width_slope(**FILTER, node_capacitance=node_capacitance, swing=1.0, rise_time=rise_time,
                                  threshold=0.05)
    assert exact == pytest.approx(slope, abs=2e-4)


@pytest.mark.parametrize("rise_time", [10e-9, 100e-9])
def test_unloaded_width_slope_is_that_of_pulse_width(rise_time):
    step = 1e-12
    widths = [eq.pulse_width(**FILTER, swing=1.0, rise_time=edge, threshold=0.05)
              for edge in (rise_time - step, rise_time + step)]
    exact = eq.loaded_width_slope(**FILTER, node_capacitance=0.0, swing=1.0, rise_time=rise_time, threshold=0.05)
    assert exact == pytest.approx((widths[1] - widths[0]) / (2 * step), rel=1e-5)


def test_rise_crossing_slope_matches_integration():
    rising, _, _ = loaded_crossings(1.0, 50e-9, 0.05, 0.2e-12)
    before, _, _ = loaded_crossings(1.0, 50e-9, 0.05 - 1e-4, 0.2e-12)
    after, _, _ = loaded_crossings(1.0, 50e-9, 0.05 + 1e-4, 0.2e-12)
    exact = eq.rise_crossing_slope(**FILTER, node_capacitance=0.2e-12, swing=1.0, rise_time=50e-9, threshold=0.05)
    assert rising < 50e-9
    assert exact == pytest.approx(2e-4 / (after - before), rel=1e-5)


def test_ramp_delay_by_hand():
    # 5 ns and 20 mV ns of area behind 4 mV/ns: 5 + sqrt(2 x 20 / 4) = 8.1623 ns
    delay = eq.ramp_delay(fixed_delay=5e-9, area=0.020 * 1e-9, slope=4e6)
    assert delay == pytest.approx(8.16228e-9, rel=1e-5)


@pytest.mark.parametrize("rise_time", [10e-9, 50e-9, 100e-9])
def test_delayed_width_slope_is_the_filter_slope_less_the_delay_change(rise_time):
    pulse = {**FILTER, "node_capacitance": 0.2e-12, "swing": 1.0, "threshold": 0.05}
    area, step = 0.15e-9, 1e-12

    def rising_delay(edge):
        slope = eq.rise_crossing_slope(**pulse, rise_time=edge)
        return eq.ramp_delay(fixed_delay=13e-9, area=area, slope=slope)

    change = (rising_delay(rise_time + step) - rising_delay(rise_time - step)) / (2 * step)
    assert change > 0
    exact = eq.delayed_width_slope(**pulse, rise_time=rise_time, area=area)
    assert exact == pytest.approx(eq.loaded_width_slope(**pulse, rise_time=rise_time) - change, rel=1e-6)


def test_loaded_pulse_just_above_threshold_passes_and_at_it_fails():
    tau = FILTER["resistance"] * (FILTER["capacitance"] + 0.2e-12)
    top = FILTER["resistance"] * FILTER["capacitance"] / 50e-9 * (1 - math.exp(-50e-9 / tau))
    pulse = {**FILTER, "node_capacitance": 0.2e-12, "swing": 1.0, "rise_time": 50e-9}
    assert math.isfinite(eq.loaded_width_slope(**pulse, threshold=top * (1 - 1e-6)))
    for function in (eq.loaded_width_slope, eq.rise_crossing_slope):
        with pytest.raises(ValueError, match="threshold must lie below the pulse height"):
            function(**pulse, threshold=top)
    with pytest.raises(ValueError, match="threshold must lie below the pulse height"):
        eq.delayed_width_slope(**pulse, threshold=top * (1 + 1e-6), area=0.15e-9)


# cascode condition

def test_cascode_bias_ratio():
    assert eq.cascode_bias_ratio(mirror_width=8, mirror_length=1) == 2.0
    assert eq.cascode_bias_length(bias_width=2, mirror_width=8, mirror_length=1) == 1.0
    assert eq.cascode_bias_length(bias_width=8, mirror_width=8, mirror_length=1) == 4.0


def test_cascode_bias_ratio_is_not_inverted():
    ratio = eq.cascode_bias_ratio(mirror_width=8, mirror_length=1)
    assert ratio not in (0.5, 32.0)

    # eq. 6.7 with W7/L7 = W8/L8: the bias overdrive is twice the mirror overdrive
    assert 1 / math.sqrt(ratio) == pytest.approx(2 / math.sqrt(8))


# trim resolution forms

def test_trim_resolution_forms_differ():
    per_code = eq.trim_resolution(half_range=100e-9, bits=8)
    end_codes = eq.trim_resolution_end_codes(half_range=100e-9, bits=8)
    assert end_codes > per_code
    assert end_codes / per_code == pytest.approx(256 / 255, rel=1e-12)


def test_trim_resolution_of_one_bit():
    assert eq.trim_resolution(half_range=100e-9, bits=1) == pytest.approx(100e-9)
    assert eq.trim_resolution_end_codes(half_range=100e-9, bits=1) == pytest.approx(200e-9)


def test_trim_resolution_of_wide_register_does_not_overflow():
    assert eq.trim_resolution_end_codes(half_range=100e-9, bits=2000) == 0.0


# sympy forms against the numerical forms

POINT = {
    "capacitance": 1.3e-12,
    "resistance": 17e3,
    "current": 12e-6,
    "swing": 0.9,
    "rise_time": 40e-9,
    "charge_time": 60e-9,
    "frequency": 8e6,
    "threshold": 0.06,
    "bias_width": 3.0,
    "mirror_width": 7.0,
    "mirror_length": 1.5,
    "first_offset": 1.2e-3,
    "second_offset": -4e-3,
    "first_sigma": 1.1e-3,
    "second_sigma": 2.5e-3,
    "first_gain": 5.5,
    "coefficient": 7e-3,
    "width": 10.0,
    "length": 4.0,
    "multiplier": 2,
    "i_over_gm": 0.12,
    "sigma_beta": 8e-4,
    "sigma_load": 3.9e-3,
    "half_range": 100e-9,
    "bits": 8,
    "first_voltage": 1.15,
    "second_voltage": 1.85,
    "first_time": 10e-9,
    "second_time": 100e-9,
    "node_capacitance": 0.25e-12,
    "fixed_delay": 12e-9,
    "area": 0.15e-9,
    "slope": 1.5e7,
}

CROSSINGS = {"rise_crossing": 0, "fall_crossing": 1}


def keywords(function):
    return list(inspect.signature(function).parameters)


def symbolic(name, point):
    expression = eq.EQUATIONS[name].rhs
    values = {eq.SYMBOLS[key]: value for key, value in point.items()}
    return float(expression.subs(values).evalf(30))


@pytest.mark.parametrize("name", sorted(set(eq.EQUATIONS) - {"ramp_response"}))
def test_sympy_form_matches_function(name):
    function = eq.threshold_crossings if name in CROSSINGS else getattr(eq, name)
    point = {key: POINT[key] for key in keywords(function)}
    value = function(**point)
    if name in CROSSINGS:
        value = value[CROSSINGS[name]]
    assert value == pytest.approx(symbolic(name, point), rel=1e-12)


@pytest.mark.parametrize("elapsed", [-5e-9, 0.0, 15e-9, 40e-9, 90e-9])
def test_sympy_ramp_response_matches_function(elapsed):
    point = {key: POINT[key] for key in ("resistance", "capacitance", "swing", "rise_time")}
    point["elapsed"] = elapsed
    value = eq.ramp_response(**point)
    assert value == pytest.approx(symbolic("ramp_response", point), rel=1e-12, abs=1e-15)


def test_every_function_has_sympy_form():
    functions = {
        name for name, value in vars(eq).items()
        if inspect.isfunction(value) and value.__module__ == eq.__name__ and value.__code__.co_kwonlyargcount
    }
    assert functions == (set(eq.EQUATIONS) - set(CROSSINGS)) | {"threshold_crossings"}


def test_every_symbol_of_a_form_is_an_argument():
    arguments = set(eq.SYMBOLS.values())
    for name, equation in eq.EQUATIONS.items():
        assert equation.rhs.free_symbols <= arguments, name


# invalid input

VALID = {
    eq.charge_current: {"capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9},
    eq.capacitor_voltage: {"current": 10e-6, "charge_time": 50e-9, "capacitance": 1e-12},
    eq.highpass_resistance: {"frequency": 10e6, "capacitance": 1e-12},
    eq.corner_frequency: {"resistance": 16e3, "capacitance": 1e-12},
    eq.ramp_plateau: {"resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9},
    eq.ramp_peak: {"resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9},
    eq.ramp_response: {
        "resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9, "elapsed": 5e-9,
    },
    eq.threshold_crossings: {
        "resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9, "threshold": 0.05,
    },
    eq.pulse_width: {
        "resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 10e-9, "threshold": 0.05,
    },
    eq.rise_time_error_per_tau: {
        "resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "rise_time": 50e-9, "threshold": 0.05,
    },
    eq.cascode_bias_ratio: {"mirror_width": 8.0, "mirror_length": 1.0},
    eq.cascode_bias_length: {"bias_width": 2.0, "mirror_width": 8.0, "mirror_length": 1.0},
    eq.two_stage_offset: {"first_offset": 1e-3, "second_offset": 2e-3, "first_gain": 5.0},
    eq.two_stage_sigma: {"first_sigma": 1e-3, "second_sigma": 2e-3, "first_gain": 5.0},
    eq.pelgrom_sigma: {"coefficient": 7e-3, "width": 10.0, "length": 4.0, "multiplier": 2},
    eq.beta_offset: {"i_over_gm": 0.117, "sigma_beta": 7.9e-4},
    eq.load_offset: {"i_over_gm": 0.117, "sigma_load": 3.9e-3},
    eq.trim_resolution: {"half_range": 100e-9, "bits": 8},
    eq.trim_resolution_end_codes: {"half_range": 100e-9, "bits": 8},
    eq.rise_time_gain: {"first_voltage": 1.15, "second_voltage": 1.85, "first_time": 10e-9, "second_time": 100e-9},
    eq.charge_slope: {"current": 6e-6, "capacitance": 1e-12},
    eq.loaded_width_slope: {
        "resistance": 16e3, "capacitance": 1e-12, "node_capacitance": 0.2e-12, "swing": 1.0, "rise_time": 50e-9,
        "threshold": 0.05,
    },
    eq.rise_crossing_slope: {
        "resistance": 16e3, "capacitance": 1e-12, "node_capacitance": 0.2e-12, "swing": 1.0, "rise_time": 50e-9,
        "threshold": 0.05,
    },
    eq.ramp_delay: {"fixed_delay": 13e-9, "area": 0.15e-9, "slope": 1.5e7},
    eq.delayed_width_slope: {
        "resistance": 16e3, "capacitance": 1e-12, "node_capacitance": 0.2e-12, "swing": 1.0, "rise_time": 50e-9,
        "threshold": 0.05, "area": 0.15e-9,
    },
}

POSITIVE = {
    "capacitance", "resistance", "rise_time", "frequency", "threshold", "bias_width", "mirror_width",
    "mirror_length", "first_gain", "width", "length", "i_over_gm", "half_range", "first_time",
    "second_time", "area", "slope",
}
NOT_NEGATIVE = {
    "charge_time", "first_sigma", "second_sigma", "coefficient", "sigma_beta", "sigma_load", "node_capacitance",
    "fixed_delay",
}
COUNTS = {"bits", "multiplier"}


def bad_values(key):
    values = ["1e-12", None, True, [1.0]]
    if key in COUNTS:
        return values + [0, -1, 8.0]
    values += [math.nan, math.inf, -math.inf]
    if key in POSITIVE:
        values += [0.0, -1e-30]
    if key in NOT_NEGATIVE:
        values += [-1e-30]
    return values


def invalid_cases():
    for function, valid in VALID.items():
        for key in valid:
            for value in bad_values(key):
                yield pytest.param(function, key, value, id=f"{function.__name__}-{key}-{value!r}")


@pytest.mark.parametrize("function", VALID, ids=lambda function: function.__name__)
def test_valid_arguments_pass(function):
    value = function(**VALID[function])
    assert all(math.isfinite(part) for part in (value if isinstance(value, tuple) else (value,)))


@pytest.mark.parametrize("function, key, value", list(invalid_cases()))
def test_invalid_argument_raises(function, key, value):
    arguments = dict(VALID[function], **{key: value})
    with pytest.raises(ValueError, match=f"^{key} must be"):
        function(**arguments)


def test_swing_of_crossings_must_be_positive():
    with pytest.raises(ValueError, match="swing must be positive"):
        eq.threshold_crossings(**FILTER, swing=-1.0, rise_time=10e-9, threshold=0.05)


def test_edges_just_inside_limits_pass():
    assert eq.trim_resolution(half_range=100e-9, bits=1) > 0
    assert eq.pelgrom_sigma(coefficient=0.0, width=1e-3, length=1e-3, multiplier=1) == 0.0
    assert eq.capacitor_voltage(current=10e-6, charge_time=0.0, capacitance=1e-30) == 0.0
    assert eq.charge_current(capacitance=1e-30, swing=1.0, rise_time=1e-30) == pytest.approx(1.0)


def test_equal_rise_times_raise():
    with pytest.raises(ValueError, match="must differ"):
        eq.rise_time_gain(first_voltage=1.15, second_voltage=1.85, first_time=50e-9, second_time=50e-9)


def test_positional_arguments_are_refused():
    with pytest.raises(TypeError):
        eq.highpass_resistance(10e6, 1e-12)
