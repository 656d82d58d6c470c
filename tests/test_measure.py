# =============================================================================
# test_measure.py         Known answers for the measurement code
# =============================================================================

import math

import numpy as np
import pytest

from blovey import measure
from blovey.measure import MeasureError


def record(function, stop=40e-9, step=1e-12):
    time = np.arange(0, round(stop / step) + 1) * step
    return time, function(time)


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def test_tone_of_known_amplitude():
    time, values = record(lambda t: 0.0283 * np.sin(2 * math.pi * 25e6 * t + 0.3)
                          + 0.5 * np.cos(2 * math.pi * 5.5e9 * t) + 0.6, stop=80e-9)
    assert measure.tone_amplitude(time, values, 25e6, 40e-9, 80e-9, 40e-9) == pytest.approx(0.0283, rel=1e-6)
    assert measure.tone_amplitude(time, values, 5.5e9, 40e-9, 80e-9, 40e-9) == pytest.approx(0.5, rel=1e-6)


def test_tone_sign_does_not_hide_factor_two():
    time, values = record(lambda t: -0.01 * np.sin(2 * math.pi * 25e6 * t), stop=80e-9)
    amplitude = measure.tone_amplitude(time, values, 25e6, 40e-9, 80e-9, 40e-9)
    assert 0.0099 < amplitude < 0.0101


def test_tone_needs_coherent_window():
    time, values = record(lambda t: np.sin(2 * math.pi * 25e6 * t), stop=80e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, values, 26e6, 40e-9, 80e-9, 40e-9)


# -----------------------------------------------------------------------------
# Coherence of two-tone records
# -----------------------------------------------------------------------------
# IF tones of 25 and 31.25 MHz, a 160 ns window after 100 ns and the record
# from 60 ns, as the whole-mixer two-tone run keeps it.

TONES = (25e6, 31.25e6)
PRODUCTS = (18.75e6, 37.5e6)


def two_tone(offset=0.0, product=3e-5, tone=0.1):
    def signal(t):
        values = tone * np.cos(2 * math.pi * (TONES[0] + offset) * t + 0.3) \
            + tone * np.cos(2 * math.pi * (TONES[1] + offset) * t - 1.1)
        values += product * np.cos(2 * math.pi * PRODUCTS[0] * t + 0.7) \
            + 2 * product * np.cos(2 * math.pi * PRODUCTS[1] * t - 0.2)
        return values + 1e-3 * np.cos(2 * math.pi * 6.25e6 * t) + 0.6
    return record(signal, stop=260e-9)


def test_exact_two_tone_record_reads_its_products():
    time, values = two_tone()
    phasors = measure.tone_phasors(time, values, TONES + PRODUCTS, 100e-9, 260e-9, 40e-9)
    assert abs(phasors[0]) == pytest.approx(0.1, rel=1e-6)
    assert 20 * math.log10(abs(phasors[2]) / 3e-5) == pytest.approx(0, abs=0.1)
    assert 20 * math.log10(abs(phasors[3]) / 6e-5) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("offset", [-5.5e3, 5.5e3])
def test_tone_off_its_frequency_is_refused(offset):
    # the LO period typed as 181.818 ps puts each IF tone 5.5 kHz low
    time, values = two_tone(offset)
    with pytest.raises(MeasureError, match="off its nominal frequency"):
        measure.tone_phasors(time, values, TONES + PRODUCTS, 100e-9, 260e-9, 40e-9)


def test_off_frequency_leak_is_what_the_check_guards():
    # read without the check, the 5.5 kHz offset swamps a -70 dBc product
    time, values = two_tone(-5.5e3)
    product = abs(measure.bin_phasor(time, values, PRODUCTS[0], 100e-9, 260e-9))
    assert 20 * math.log10(product / 3e-5) > 3


def test_coherence_needs_the_record_before_the_window():
    time, values = two_tone()
    with pytest.raises(MeasureError):
        measure.tone_phasors(time, values, TONES, 100e-9, 260e-9, 120e-9)


def test_each_component_is_listed_once():
    time, values = two_tone()
    with pytest.raises(MeasureError):
        measure.tone_phasors(time, values, (25e6, 25e6), 100e-9, 260e-9, 40e-9)


def test_window_refuses_uneven_steps():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(MeasureError):
        measure.window(time, np.zeros(4), 0, 3e-12)


def test_window_refuses_outside():
    time, values = record(lambda t: t * 0)
    with pytest.raises(MeasureError):
        measure.mean(time, values, 10e-9, 50e-9)


def test_supply_power_sign():
    time, current = record(lambda t: -5e-3 + 0 * t)
    assert measure.supply_power(time, current, 1.2, 0, 40e-9) == pytest.approx(6e-3)
    with pytest.raises(MeasureError):
        measure.supply_power(time, -current, 1.2, 0, 40e-9)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settling_of_known_exponential():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.6 + 0.1 * np.exp(-np.maximum(time - 100e-9, 0) / 50e-9)
    expected = 50e-9 * math.log(0.1 / 0.01)
    assert measure.settling_time(time, values, 100e-9, 0.6, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_rising_and_falling_agree():
    time = np.linspace(0, 1e-6, 100001)
    up = 0.6 - 0.1 * np.exp(-time / 40e-9)
    down = 0.6 + 0.1 * np.exp(-time / 40e-9)
    assert measure.settling_time(time, up, 0, 0.6, 0.01) == pytest.approx(
        measure.settling_time(time, down, 0, 0.6, 0.01))


def test_settling_not_reached_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time * 1e5, 0, 0.0, 0.01)


def test_period_means():
    time, values = record(lambda t: 0.3 + 0.2 * np.sin(2 * math.pi * 5.5e9 * t), stop=4e-9)
    means = measure.period_means(time, values, 1 / 5.5e9, 0, 2e-9)
    assert len(means) == 11
    assert np.allclose(means, 0.3, atol=2e-3)


# -----------------------------------------------------------------------------
# Frequency responses
# -----------------------------------------------------------------------------

FREQUENCY = np.logspace(6, 10, 401)


def test_bandwidth_of_known_pole():
    response = 1000 / (1 + 1j * FREQUENCY / 260e6)
    assert measure.bandwidth(FREQUENCY, response) == pytest.approx(260e6, rel=5e-3)


def test_bandwidth_of_two_poles():
    response = 1 / ((1 + 1j * FREQUENCY / 300e6) * (1 + 1j * FREQUENCY / 300e6))
    expected = 300e6 * math.sqrt(math.sqrt(2) - 1)
    assert measure.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=5e-3)


def test_bandwidth_missing_fails():
    with pytest.raises(MeasureError):
        measure.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))


def test_value_at():
    response = 50 * (1 + 1j * FREQUENCY / 100e6)
    assert abs(measure.value_at(FREQUENCY, response, 25e6)) == pytest.approx(50 * abs(1 + 0.25j), rel=1e-3)


def test_garbled_response_fails():
    response = np.ones_like(FREQUENCY) * complex("nan")
    with pytest.raises(MeasureError):
        measure.bandwidth(FREQUENCY, response)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def probe_runs(forward, output_impedance, input_impedance):
    """Both probe runs of a loop whose driver is -forward * v(sense) behind output_impedance."""
    load = 1 / input_impedance
    drive = (1 + forward) / output_impedance
    v_driver = -(forward / output_impedance + load) / (drive + load)
    node = 1 / (drive + load)
    return v_driver, -node * load


def two_pole_gain(low, first, second):
    return low / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_loop_gain_recovers_unilateral_gain():
    forward = two_pole_gain(100, 1e6, 200e6)
    v_driver, current_probe = probe_runs(forward, 200.0, 1e4)
    expected = forward * 1e4 / (1e4 + 200.0)
    assert np.allclose(measure.loop_gain(v_driver, current_probe), expected, rtol=1e-9)


def test_phase_margin_of_known_loop():
    # unity gain near 100 MHz with a second pole at 200 MHz: margin about 63.4 degrees
    forward = two_pole_gain(100, 1e6, 200e6)
    margin, crossing = measure.phase_margin(FREQUENCY, forward)
    magnitude_check = abs(100 / ((1 + 1j * crossing / 1e6) * (1 + 1j * crossing / 200e6)))
    expected = 180 - math.degrees(math.atan(crossing / 1e6)) - math.degrees(math.atan(crossing / 200e6))
    assert magnitude_check == pytest.approx(1, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < margin < 67


def test_phase_margin_of_positive_feedback_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQUENCY, -two_pole_gain(100, 1e6, 200e6))


def test_phase_margin_without_crossing_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQUENCY, two_pole_gain(0.5, 1e6, 200e6))


# -----------------------------------------------------------------------------
# Noise figure
# -----------------------------------------------------------------------------

def test_noise_totals_drop_components():
    densities = {"onoise_spectrum": np.array([3.0]), "onoise_rsp": np.array([1.0]),
                 "onoise_rsp_thermal": np.array([1.0]), "onoise_n.xm1.nsg13_lv_nmos": np.array([2.0]),
                 "onoise_n.xm1.nsg13_lv_nmos_flicker": np.array([0.5]), "frequency": np.array([25e6])}
    assert measure.device_totals(densities) == {"rsp": 1.0, "n.xm1.nsg13_lv_nmos": 2.0}


def test_noise_figure_weights_output_side():
    totals = {"rsp": 1.0, "rsn": 1.0, "xload": 1.0}
    plain = measure.noise_figure_db(totals, lambda n: n.startswith("rs"), 1.0, lambda n: n == "xload")
    weighted = measure.noise_figure_db(totals, lambda n: n.startswith("rs"), 4.0, lambda n: n == "xload")
    assert plain == pytest.approx(10 * math.log10(1.5))
    assert weighted == pytest.approx(10 * math.log10(3.0))


def test_noise_figure_without_source_fails():
    with pytest.raises(MeasureError):
        measure.noise_figure_db({"xload": 1.0}, lambda n: False, 1.0, lambda n: True)
