# =============================================================================
# test_model.py           The model bench and the model against known answers
# =============================================================================

import math

import numpy as np
import pytest

from blovey import model_bench, model_fit, raw
from blovey.measure import MeasureError
from blovey.model_bench import BenchError
from rawfiles import write

VALUES = {"zin_re_ohm": 80.0, "zin_im_ohm": -30.0, "gc_s": 4e-3, "g3_s_per_v2": -0.05,
          "r1_ohm": 1300.0, "fp_hz": 4e8}


def divider(values):
    zin = complex(values["zin_re_ohm"], values["zin_im_ohm"])
    return abs(zin / (zin + 100))


# -----------------------------------------------------------------------------
# Whole-mixer record
# -----------------------------------------------------------------------------

STEP = 2e-12
ZIN = complex(60.0, -25.0)
EMF = model_bench.emf_amplitude(-30.0)


def signal(time, phasors, frequencies):
    return sum((phasor * np.exp(2j * math.pi * frequency * time)).real
               for phasor, frequency in zip(phasors, frequencies))


def front_record(folder, gc=4e-3, g3=-0.05, fundamental=0.1, lower=1e-4, upper=1e-4, sign=1, r1=None):
    """front.raw of a mixer whose X current is gc x + g3 x^3 of the port
    voltage x, turned by an LO phase, and whose output products are given,
    or with r1 given, whose output is r1 times the X current."""
    time = model_bench.FRONT_WINDOW[0] - model_bench.FRONT_LEAD + np.arange(0, 100001) * STEP
    emf = [EMF * complex(math.cos(0.3), math.sin(0.3)), EMF * complex(math.cos(-1.1), math.sin(-1.1))]
    port = [value * ZIN / (ZIN + 100) for value in emf]
    x1, x2 = port
    turn = complex(math.cos(0.7), math.sin(0.7))
    current = [turn * (gc * x1 + g3 * (0.75 * abs(x1) ** 2 + 1.5 * abs(x2) ** 2) * x1),
               turn * (gc * x2 + g3 * (0.75 * abs(x2) ** 2 + 1.5 * abs(x1) ** 2) * x2),
               turn * 0.75 * g3 * x1 ** 2 * x2.conjugate(),
               turn * 0.75 * g3 * x2 ** 2 * x1.conjugate()]
    output = [fundamental, 1j * fundamental, lower * (0.6 - 0.8j), upper * (-0.8 + 0.6j)]
    if r1 is not None:
        output = [r1 * value for value in current]
    frequencies = model_fit.TONES + model_fit.PRODUCTS
    source = signal(time, emf, model_bench.RF_TONES)
    node = signal(time, port, model_bench.RF_TONES)
    x = signal(time, current, frequencies)
    out = sign * signal(time, output, frequencies)
    write(folder / "front.raw", "Transient Analysis (linearized)", {
        "time": time, "v(rfsp)": source / 2, "v(rfsn)": -source / 2, "v(rfp)": node / 2, "v(rfn)": -node / 2,
        "v(ifp)": 0.6 + out / 2, "v(ifn)": 0.6 - out / 2, "i(vxp)": 0.1e-3 + x, "i(vxn)": 0.1e-3 - x})
    return folder / "front.raw"


def front_figures(path):
    return model_bench.front_figures(model_bench.front_phasors(raw.single(path)))


def test_front_known_figures(tmp_path):
    figures = front_figures(front_record(tmp_path))
    port = EMF * abs(ZIN / (ZIN + 100))
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=1e-4)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.1 / port), abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(-30 + 30, abs=1e-3)
    assert figures["im3_lower_dbc"] == pytest.approx(-60, abs=1e-3)
    assert figures["zin"].real == pytest.approx(ZIN.real, rel=1e-4)
    assert figures["zin"].imag == pytest.approx(ZIN.imag, rel=1e-4)


@pytest.mark.parametrize("g3", [-0.05, 0.05, -0.1])
def test_front_end_cubic_through_the_lo_phase(tmp_path, g3):
    figures = front_figures(front_record(tmp_path, g3=g3))
    assert figures["gc"] == pytest.approx(4e-3, rel=1e-5)
    assert figures["g3_front"] == pytest.approx(g3, rel=1e-4)
    assert figures["front_quadrature"] < 0.01


@pytest.mark.parametrize("g3", [-0.05, 0.05, -0.1])
def test_chain_cubic_referred_to_the_port(tmp_path, g3):
    # output r1 times the X current: the chain's cubic is the front end's
    figures = front_figures(front_record(tmp_path, g3=g3, r1=1300.0))
    assert figures["g3"] == pytest.approx(g3, rel=1e-4)
    assert figures["quadrature"] < 0.01


def test_front_worse_product_in_both_orders(tmp_path):
    results = []
    for lower, upper in ((1e-4, 4e-4), (4e-4, 1e-4)):
        results.append(front_figures(front_record(tmp_path, lower=lower, upper=upper, sign=-1)))
    first, second = results
    assert first["iip3_lower_dbm"] == pytest.approx(0.0, abs=1e-3)
    assert first["iip3_upper_dbm"] == pytest.approx(-10 * math.log10(4), abs=1e-3)
    assert second["iip3_lower_dbm"] == pytest.approx(first["iip3_upper_dbm"], abs=1e-6)
    assert second["iip3_upper_dbm"] == pytest.approx(first["iip3_lower_dbm"], abs=1e-6)
    assert first["iip3_dbm"] == pytest.approx(-10 * math.log10(4), abs=1e-3)
    assert second["iip3_dbm"] == pytest.approx(first["iip3_dbm"], abs=1e-6)
    assert second["im3_lower_dbc"] - first["im3_lower_dbc"] == pytest.approx(20 * math.log10(4), abs=1e-3)


def test_front_missing_product_fails(tmp_path):
    with pytest.raises(MeasureError):
        front_figures(front_record(tmp_path, lower=0.0, upper=0.0))


def test_front_short_record_fails(tmp_path):
    path = front_record(tmp_path)
    path.write_bytes(path.read_bytes()[:20000])
    with pytest.raises((MeasureError, raw.RawError)):
        front_figures(path)


def test_front_record_from_the_window_start_fails(tmp_path):
    # without the lead before the window the coherence check cannot run
    path = front_record(tmp_path)
    plot = raw.single(path)
    start = int(round(model_bench.FRONT_LEAD / STEP))
    write(path, "Transient Analysis (linearized)",
          {name: values.real[start:] for name, values in plot.items()})
    with pytest.raises(MeasureError):
        front_figures(path)


# -----------------------------------------------------------------------------
# Tone level
# -----------------------------------------------------------------------------

def test_tone_level_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RF_DBM", raising=False)
    assert model_bench.tone_level_dbm() == -30.0
    monkeypatch.setenv("SIGNOFF_RF_DBM", "-35.0")
    assert model_bench.tone_level_dbm() == -35.0
    assert model_fit.available_dbm(model_bench.emf_amplitude(-35.0)) == pytest.approx(-35.0, abs=1e-9)


@pytest.mark.parametrize("text", ["", "minus thirty", "25"])
def test_garbled_tone_level_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RF_DBM", text)
    with pytest.raises(BenchError):
        model_bench.tone_level_dbm()


# -----------------------------------------------------------------------------
# Model runs in Icarus
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def parameters(tmp_path, values):
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, values)
    return path


def test_conversion_gain_is_gc_r1_and_the_pole(tmp_path, binary):
    linear = dict(VALUES, g3_s_per_v2=0.0, fp_hz=1.5e8)
    cubic = dict(linear, g3_s_per_v2=1e-6)
    figures = model_bench.model_figures(tmp_path, binary, parameters(tmp_path, cubic), -30)
    pole = [1 / math.sqrt(1 + (tone / linear["fp_hz"]) ** 2) for tone in model_fit.TONES]
    expected = VALUES["gc_s"] * VALUES["r1_ohm"] * float(np.mean(pole))
    assert figures["cg_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)
    assert figures["tone_dbm"] == pytest.approx(-30, abs=1e-3)


def test_port_voltage_is_the_divided_emf(tmp_path, binary):
    time, emf, port, _ = model_bench.run_model(tmp_path, binary, parameters(tmp_path, VALUES), -30)
    assert max(abs(port)) / max(abs(emf)) == pytest.approx(divider(VALUES), rel=1e-6)
    assert time[0] == 0.0 and time[-1] == pytest.approx(200e-9)


@pytest.mark.parametrize("g3", [-0.05, 0.05, -0.1])
def test_iip3_of_the_chain(tmp_path, binary, g3):
    values = dict(VALUES, g3_s_per_v2=g3)
    port = math.sqrt(4 / 3 * values["gc_s"] / abs(g3))
    expected = model_fit.available_dbm(port / divider(values))
    figures = model_bench.model_figures(tmp_path, binary, parameters(tmp_path, values), -45)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_dbm"] == min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])


def test_halved_cubic_moves_iip3_by_3_db(tmp_path, binary):
    full = model_bench.model_figures(tmp_path, binary, parameters(tmp_path, VALUES), -45)["iip3_dbm"]
    half = dict(VALUES, g3_s_per_v2=VALUES["g3_s_per_v2"] / 2)
    assert model_bench.model_figures(tmp_path, binary, parameters(tmp_path, half), -45)["iip3_dbm"] - full == \
        pytest.approx(10 * math.log10(2), abs=0.05)


def test_missing_parameter_stops_the_model(tmp_path, binary):
    path = parameters(tmp_path, VALUES)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("fp_hz")))
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, binary, path, -30)


def test_garbled_parameter_file_stops_the_model(tmp_path, binary):
    path = parameters(tmp_path, VALUES)
    path.write_text(path.read_text().replace("gc_s ", "gc_s x"))
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, binary, path, -30)


def test_power_down_holds_the_output_at_zero(tmp_path, binary):
    time, _, port, output = model_bench.run_model(tmp_path, binary, parameters(tmp_path, VALUES), -30,
                                                  power_down_ns=(80, 120))
    down = (time > 80.5e-9) & (time < 119.5e-9)
    assert np.all(output[down] == 0.0)
    assert np.max(abs(port[down])) > 0
    for span in [(40e-9, 80e-9), (160e-9, 200e-9)]:
        running = (time >= span[0]) & (time < span[1])
        assert np.max(abs(output[running])) > 1e-3


def test_power_down_leaves_the_running_output_as_it_was(tmp_path, binary):
    params = parameters(tmp_path, VALUES)
    time, _, _, always = model_bench.run_model(tmp_path, binary, params, -30)
    _, _, _, woken = model_bench.run_model(tmp_path, binary, params, -30, power_down_ns=(20, 40))
    before = time < 20e-9
    assert np.array_equal(always[before], woken[before])
    settled = time > 120e-9
    assert np.allclose(woken[settled], always[settled], atol=1e-9 + 1e-6 * np.max(abs(always)))
