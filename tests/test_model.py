# =============================================================================
# test_model.py           The real-number model against its own equations
# =============================================================================

import math

import pytest

from blovey import model_bench, model_fit
from blovey.model_bench import BenchError

VALUES = {"zin_re_ohm": 80.0, "zin_im_ohm": -30.0, "gc_s": 4e-3, "g3_s_per_v2": -0.05,
          "r1_ohm": 1300.0, "r3_ohm_per_a2": -2e5, "fp_hz": 4e8}


def divider(values):
    zin = complex(values["zin_re_ohm"], values["zin_im_ohm"])
    return abs(zin / (zin + 100))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def parameters(tmp_path, values):
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, values)
    return path


def test_conversion_gain_is_gc_r1_and_the_pole(tmp_path, binary):
    linear = dict(VALUES, g3_s_per_v2=0.0, r3_ohm_per_a2=0.0)
    gain = model_bench.model_conversion_db(tmp_path, binary, parameters(tmp_path, linear))
    expected = VALUES["gc_s"] * VALUES["r1_ohm"] / math.sqrt(1 + (25e6 / VALUES["fp_hz"]) ** 2)
    assert gain == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_port_voltage_is_the_divided_emf(tmp_path, binary):
    time, emf, port, _ = model_bench.run_model(tmp_path, binary, parameters(tmp_path, VALUES), -30, 1)
    assert max(abs(port)) / max(abs(emf)) == pytest.approx(divider(VALUES), rel=1e-6)


@pytest.mark.parametrize("g3, r3", [(-0.05, -2e5), (0.05, -2e5), (-0.1, 0.0), (0.0, -4e5)])
def test_iip3_of_the_cascade(tmp_path, binary, g3, r3):
    values = dict(VALUES, g3_s_per_v2=g3, r3_ohm_per_a2=r3)
    gc, r1 = values["gc_s"], values["r1_ohm"]
    cubic = r1 * g3 + r3 * gc ** 3
    port = math.sqrt(4 / 3 * r1 * gc / abs(cubic))
    expected = model_fit.available_dbm(port / divider(values))
    intercept = model_bench.model_iip3_dbm(tmp_path, binary, parameters(tmp_path, values), tone_dbm=-45)
    assert intercept == pytest.approx(expected, abs=0.05)


def test_halved_cubic_moves_iip3_by_3_db(tmp_path, binary):
    full = model_bench.model_iip3_dbm(tmp_path, binary, parameters(tmp_path, VALUES), tone_dbm=-45)
    half = dict(VALUES, g3_s_per_v2=VALUES["g3_s_per_v2"] / 2, r3_ohm_per_a2=VALUES["r3_ohm_per_a2"] / 2)
    assert model_bench.model_iip3_dbm(tmp_path, binary, parameters(tmp_path, half), tone_dbm=-45) - full == \
        pytest.approx(10 * math.log10(2), abs=0.05)


def test_missing_parameter_stops_the_model(tmp_path, binary):
    path = parameters(tmp_path, VALUES)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("fp_hz")))
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, binary, path, -30, 1)


def test_garbled_parameter_file_stops_the_model(tmp_path, binary):
    path = parameters(tmp_path, VALUES)
    path.write_text(path.read_text().replace("gc_s ", "gc_s x"))
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, binary, path, -30, 1)
