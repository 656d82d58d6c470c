# =============================================================================
# test_plots.py           Plot inputs read without drawing
# =============================================================================

import math

import numpy as np
import pytest

from blovey import model_bench, plots
from blovey.measure import MeasureError
from blovey.plots import PlotError

HEADER = "row,where,value,unit,netlist\n"
GAINS = {"tt": 14.35, "ss_cold": 12.61, "ss_cold_lowrc": 12.14, "ff_hot": 13.02}
ERRORS = {"tt": 0.3, "ss_cold": -0.4, "ss_cold_lowrc": 0.1, "ff_hot": -0.8}


def table(folder, lines, name="values.csv"):
    path = folder / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def gain_lines(corners=GAINS):
    return [f"conversion_gain,{corner},{GAINS[corner]},dB,extracted" for corner in corners]


def error_lines(corners=ERRORS):
    return [f"model_agreement,{corner},{ERRORS[corner]},dB,extracted" for corner in corners]


# -----------------------------------------------------------------------------
# Gain table
# -----------------------------------------------------------------------------

def test_gain_in_corner_order(tmp_path):
    transistor, model = plots.gain_series(table(tmp_path, gain_lines()))
    assert transistor == [GAINS[corner] for corner in plots.CORNERS]
    assert model is None


def test_row_order_does_not_matter(tmp_path):
    lines = gain_lines() + error_lines()
    forward = plots.gain_series(table(tmp_path, lines, "forward.csv"))
    backward = plots.gain_series(table(tmp_path, lines[::-1], "backward.csv"))
    assert forward == backward


def test_model_gain_adds_its_error(tmp_path):
    _, model = plots.gain_series(table(tmp_path, gain_lines() + error_lines()))
    assert model == pytest.approx([GAINS[corner] + ERRORS[corner] for corner in plots.CORNERS])


def test_missing_corner_raises(tmp_path):
    path = table(tmp_path, gain_lines(["tt", "ss_cold", "ff_hot"]))
    with pytest.raises(PlotError, match="ss_cold_lowrc"):
        plots.gain_series(path)


def test_model_missing_at_one_corner_raises(tmp_path):
    path = table(tmp_path, gain_lines() + error_lines(["tt", "ss_cold", "ss_cold_lowrc"]))
    with pytest.raises(PlotError, match="ff_hot"):
        plots.gain_series(path)


def test_conditioned_rows_are_not_corners(tmp_path):
    lines = gain_lines() + ["conversion_gain,ss_cold temp=85,10.83,dB,extracted"]
    transistor, _ = plots.gain_series(table(tmp_path, lines))
    assert transistor[plots.CORNERS.index("ss_cold")] == GAINS["ss_cold"]


def test_repeated_corner_raises(tmp_path):
    path = table(tmp_path, gain_lines() + ["conversion_gain,tt,9.0,dB,extracted"])
    with pytest.raises(PlotError, match="twice"):
        plots.gain_series(path)


def test_unparsed_value_raises(tmp_path):
    lines = gain_lines(["tt", "ss_cold", "ss_cold_lowrc"]) + ["conversion_gain,ff_hot,n/a,dB,extracted"]
    with pytest.raises(PlotError, match="not a number"):
        plots.gain_series(table(tmp_path, lines))


def test_missing_table_exits_nonzero(tmp_path):
    assert plots.main(["conversion_gain", "--values", str(tmp_path / "none.csv"),
                       "--out", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Two-tone spectrum
# -----------------------------------------------------------------------------

def test_spectrum_reads_tone_amplitudes():
    start, stop, step = 100e-9, 260e-9, 10e-12
    time = start + np.arange(0, 16001) * step
    values = 0.2 * np.sin(2 * math.pi * 25e6 * time) + 1e-3 * np.cos(2 * math.pi * 37.5e6 * time) + 0.05
    frequency, amplitude = plots.spectrum(time, values, start, stop)
    tone = plots.on_bin(25e6, start, stop)
    product = plots.on_bin(37.5e6, start, stop)
    assert frequency[tone] == pytest.approx(25e6)
    assert amplitude[tone] == pytest.approx(0.2, rel=1e-6)
    assert amplitude[product] == pytest.approx(1e-3, rel=1e-6)
    assert amplitude[0] == pytest.approx(0.05, rel=1e-6)


WINDOW = model_bench.FRONT_WINDOW
LEAD = model_bench.FRONT_LEAD


def twotone_output(start, offset=0.0):
    time = start + np.arange(0, round((WINDOW[1] - start) / 10e-12) + 1) * 10e-12
    values = 0.2 * np.cos(2 * math.pi * (25e6 + offset) * time) + 0.2 * np.cos(2 * math.pi * 31.25e6 * time) \
        + 1e-4 * np.cos(2 * math.pi * 18.75e6 * time) + 2e-4 * np.cos(2 * math.pi * 37.5e6 * time)
    return time, values


def test_twotone_spectrum_of_a_record_with_its_lead():
    frequency, amplitude = plots.twotone_spectrum(*twotone_output(WINDOW[0] - LEAD))
    for tone, size in ((25e6, 0.2), (31.25e6, 0.2), (18.75e6, 1e-4), (37.5e6, 2e-4)):
        assert amplitude[plots.on_bin(tone, *WINDOW)] == pytest.approx(size, rel=1e-6)


def test_twotone_spectrum_refuses_a_record_without_its_lead():
    with pytest.raises(MeasureError):
        plots.twotone_spectrum(*twotone_output(WINDOW[0]))


def test_twotone_spectrum_refuses_a_tone_off_its_frequency():
    with pytest.raises(MeasureError):
        plots.twotone_spectrum(*twotone_output(WINDOW[0] - LEAD, offset=5.5e3))


def test_tone_off_the_bins_raises():
    with pytest.raises(PlotError):
        plots.on_bin(26e6, 100e-9, 260e-9)
