# =============================================================================
# test_model_fit.py       Model parameter fits on synthetic records
# =============================================================================

import math

import numpy as np
import pytest

from blovey import model_fit
from blovey.measure import MeasureError

STEP = 10e-12
WINDOW = (40e-9, 200e-9)
LEAD = 40e-9


def record(function, x1=0.02, x2=0.02, phase1=0.3, phase2=-1.1):
    time = np.arange(0, round(200e-9 / STEP) + 1) * STEP
    x = x1 * np.cos(2 * math.pi * 25e6 * time + phase1) + x2 * np.cos(2 * math.pi * 31.25e6 * time + phase2)
    return time, x, function(x)


def pole(time, values, fp):
    """Discrete single pole, the same recursion that the model runs."""
    share = 1 - math.exp(-2 * math.pi * fp * STEP)
    out = np.empty_like(values)
    state = values[0]
    for index, value in enumerate(values):
        state += share * (value - state)
        out[index] = state
    return out


def fit(time, x, y):
    inputs, _ = model_fit.two_tone_phasors(time, x, *WINDOW, LEAD)
    outputs, products = model_fit.two_tone_phasors(time, y, *WINDOW, LEAD)
    return model_fit.cubic(inputs, outputs, products)


# -----------------------------------------------------------------------------
# Cubic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("c", [-0.8, 0.8, -1.6])
def test_cubic_recovers_gain_and_cubic(c):
    time, x, y = record(lambda x: 4e-3 * x + c * x ** 3)
    a, fitted, quadrature = fit(time, x, y)
    assert a == pytest.approx(4e-3, rel=1e-6)
    assert fitted == pytest.approx(c, rel=1e-6)
    assert quadrature < 0.01


def test_cubic_sign_and_factor_of_two_are_told_apart():
    time, x, y = record(lambda x: 4e-3 * x - 0.8 * x ** 3)
    _, negative, _ = fit(time, x, y)
    _, positive, _ = fit(time, x, 4e-3 * x + 0.8 * x ** 3)
    _, double, _ = fit(time, x, 4e-3 * x - 1.6 * x ** 3)
    assert negative < 0 < positive
    assert double / negative == pytest.approx(2, rel=1e-6)


def test_cubic_behind_a_pole_keeps_its_sign():
    time, x, y = record(lambda x: 1300 * x - 2e5 * x ** 3, x1=1e-4, x2=1e-4)
    a, c, quadrature = fit(time, x, pole(time, y, 500e6))
    assert a == pytest.approx(1300 / math.sqrt(1 + (28e6 / 500e6) ** 2), rel=5e-3)
    assert c < 0
    assert abs(c) == pytest.approx(2e5, rel=0.02)
    assert quadrature < 10


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_cubic_with_memory_keeps_the_size_of_both_products(sign):
    # products turned 60 degrees in opposite senses, as a bias node with a
    # corner near f2 - f1 turns them
    x1, x2, a, c = 0.002 + 0j, 0.002j, 4e-3, sign * 0.8
    turn = complex(math.cos(math.radians(60)), math.sin(math.radians(60)))
    low = 0.75 * c * x1 ** 2 * x2.conjugate() * turn
    high = 0.75 * c * x2 ** 2 * x1.conjugate() / turn
    outputs = [a * x1 + c * (0.75 * abs(x1) ** 2 + 1.5 * abs(x2) ** 2) * x1,
               a * x2 + c * (0.75 * abs(x2) ** 2 + 1.5 * abs(x1) ** 2) * x2]
    gain, fitted, _ = model_fit.cubic([x1, x2], outputs, [low, high])
    assert fitted == pytest.approx(c, rel=1e-9)
    assert gain == pytest.approx(a, rel=0.01)


@pytest.mark.parametrize("larger", [0, 1])
def test_cubic_takes_the_worse_of_two_unequal_products(larger):
    # products 6 dB apart, the larger one first and then second
    x1, x2, a, c = 0.002 + 0j, 0.002 + 0j, 4e-3, -0.8
    sizes = [0.5, 0.5]
    sizes[larger] = 1.0
    low = 0.75 * c * sizes[0] * x1 ** 2 * x2.conjugate()
    high = 0.75 * c * sizes[1] * x2 ** 2 * x1.conjugate()
    outputs = [a * x1, a * x2]
    _, fitted, _ = model_fit.cubic([x1, x2], outputs, [low, high])
    assert fitted == pytest.approx(c, rel=1e-9)


def test_cubic_is_the_same_with_the_tones_swapped():
    time, x, y = record(lambda x: 4e-3 * x - 0.8 * x ** 3, x1=0.02, x2=0.012)
    inputs, _ = model_fit.two_tone_phasors(time, x, *WINDOW, LEAD)
    outputs, products = model_fit.two_tone_phasors(time, y, *WINDOW, LEAD)
    forward = model_fit.cubic(inputs, outputs, products)
    backward = model_fit.cubic(inputs[::-1], outputs[::-1], products[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)


def test_cubic_needs_both_products():
    time, x, y = record(lambda x: 4e-3 * x)
    with pytest.raises(MeasureError):
        fit(time, x, y)


def test_cubic_needs_both_tones():
    time, x, y = record(lambda x: 4e-3 * x - 0.8 * x ** 3, x2=0.0)
    with pytest.raises(MeasureError):
        fit(time, x, y)


def test_unevenly_stepped_record_fails():
    time, x, y = record(lambda x: 4e-3 * x - 0.8 * x ** 3)
    time = time.copy()
    time[1000] += STEP / 3
    with pytest.raises(MeasureError):
        fit(time, x, y)


# -----------------------------------------------------------------------------
# Pole
# -----------------------------------------------------------------------------

def test_single_pole_recovered():
    frequency = np.logspace(6, 10, 161)
    response = 1300 / (1 + 1j * frequency / 420e6) * np.exp(-1j * frequency * 1e-11)
    r1, fp = model_fit.single_pole(frequency, response, 25e6)
    assert fp == pytest.approx(420e6, rel=0.01)
    assert r1 == pytest.approx(1300, rel=1e-3)


def test_single_pole_factor_of_two():
    frequency = np.logspace(6, 10, 161)
    _, low = model_fit.single_pole(frequency, 1300 / (1 + 1j * frequency / 210e6), 25e6)
    _, high = model_fit.single_pole(frequency, 1300 / (1 + 1j * frequency / 420e6), 25e6)
    assert high / low == pytest.approx(2, rel=0.02)


def test_single_pole_outside_the_sweep_fails():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(MeasureError):
        model_fit.single_pole(frequency, 1300 / (1 + 1j * frequency / 1e9), 25e6)


# -----------------------------------------------------------------------------
# Intercept
# -----------------------------------------------------------------------------

def test_available_power_of_a_known_tone():
    # 0.2 V peak from 100 ohm: 0.04 / 800 W = 50 uW
    assert model_fit.available_dbm(0.2) == pytest.approx(10 * math.log10(0.05), abs=1e-9)
    with pytest.raises(MeasureError):
        model_fit.available_dbm(0.0)


def test_iip3_of_a_known_cubic():
    a, c = 4e-3, -0.8
    amplitude = 0.001
    time, x, y = record(lambda x: a * x + c * x ** 3, x1=amplitude, x2=amplitude)
    outputs, products = model_fit.two_tone_phasors(time, y, *WINDOW, LEAD)
    tone = model_fit.available_dbm(amplitude)
    intercept = model_fit.available_dbm(math.sqrt(4 / 3 * a / abs(c)))
    lower, upper = model_fit.intercepts_dbm(tone, outputs, products)
    assert lower == pytest.approx(intercept, abs=0.01)
    assert upper == pytest.approx(intercept, abs=0.01)
    assert model_fit.intercepts_dbm(tone, outputs[::-1], products[::-1]) == pytest.approx((upper, lower), abs=1e-12)


def test_two_tone_figures_of_a_known_record():
    emf, port = [0.02, 0.02j], [0.01, -0.01]
    output, products = [0.1, 0.1j], [1e-4, 1e-4j]
    figures = model_fit.two_tone_figures(emf, port, output, products)
    assert figures["tone_dbm"] == pytest.approx(model_fit.available_dbm(0.02), abs=1e-12)
    assert figures["cg_db"] == pytest.approx(20, abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(figures["tone_dbm"] + 30, abs=1e-9)
    assert figures["im3_lower_dbc"] == pytest.approx(-60, abs=1e-9)
    assert figures["im3_upper_dbc"] == pytest.approx(-60, abs=1e-9)


@pytest.mark.parametrize("products", [[1e-4, 4e-4], [4e-4, 1e-4]])
def test_iip3_is_that_of_the_worse_product_in_both_orders(products):
    figures = model_fit.two_tone_figures([0.02, 0.02], [0.01, 0.01], [0.1, 0.1], products)
    worse = figures["tone_dbm"] + 30 - 10 * math.log10(4)
    assert figures["iip3_dbm"] == pytest.approx(worse, abs=1e-9)
    assert figures["iip3_lower_dbm"] - figures["iip3_upper_dbm"] == \
        pytest.approx(10 * math.log10(products[1] / products[0]), abs=1e-9)


def test_iip3_unresolved_product_fails():
    with pytest.raises(MeasureError):
        model_fit.intercepts_dbm(-25, [1.0, 1.0], [1e-10, 1e-3])
    with pytest.raises(MeasureError):
        model_fit.intercepts_dbm(-25, [1.0, 1.0], [1e-3, 0.0])
    with pytest.raises(MeasureError):
        model_fit.two_tone_figures([0.02, 0.02], [0.0, 0.0], [0.1, 0.1], [1e-4, 1e-4])


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

VALUES = {"zin_re_ohm": 80.0, "zin_im_ohm": -20.0, "gc_s": 4e-3, "g3_s_per_v2": -0.5,
          "r1_ohm": 1300.0, "fp_hz": 5e8}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, VALUES)
    assert model_fit.read_parameters(path) == pytest.approx(VALUES, rel=1e-9)


def test_parameter_file_missing_value_fails(tmp_path):
    values = dict(VALUES)
    del values["g3_s_per_v2"]
    with pytest.raises(MeasureError):
        model_fit.write_parameters(tmp_path / "params.txt", values)
    with pytest.raises(MeasureError):
        model_fit.write_parameters(tmp_path / "params.txt", dict(VALUES, fp_hz=float("nan")))


@pytest.mark.parametrize("text", ["gc_s\n", "gc_s four\n", "gc_s 1 2\n", ""])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, VALUES)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:2]) + text + "".join(lines[3:]))
    with pytest.raises(MeasureError):
        model_fit.read_parameters(path)
