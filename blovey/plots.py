# =============================================================================
# plots.py                Datasheet plots from sign-off runs and layouts
# =============================================================================

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from blovey import measure, model_bench, model_fit, raw
from blovey.measure import MeasureError
from blovey.raw import RawError

CORNERS = ("tt", "ss_cold", "ss_cold_lowrc", "ff_hot")
GAIN_LIMIT_DB = 10.0
DRAWN = ("switch_quad", "ccii", "lo_buffer", "if_load", "bias")
PLOTS = ("conversion_gain", "if_response", "twotone_spectrum", "layout")

# figure size and resolution, 640 x 400 pixels
WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DPI = 100

AC_START_HZ = 1e6
AC_STOP_HZ = 10e9
SPECTRUM_STOP_HZ = 100e6

# smallest amplitude drawn, so that an empty bin stays on the axis
SPECTRUM_FLOOR_V = 1e-9


class PlotError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Values table
# -----------------------------------------------------------------------------

def _corner_values(rows, name, source):
    values = {}
    for row in rows:
        if row["row"] != name or row["where"] not in CORNERS:
            continue
        if row["where"] in values:
            raise PlotError(f"{source}: {name} appears twice at {row['where']}")
        try:
            values[row["where"]] = float(row["value"])
        except ValueError:
            raise PlotError(f"{source}: {name} at {row['where']} is not a number ({row['value']!r})") from None
    return values


def gain_series(path):
    """Transistor gain and, when the table has it, model gain, in corner order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise PlotError(f"{path}: columns {', '.join(sorted(missing))} missing")
        rows = list(reader)

    transistor = _corner_values(rows, "conversion_gain", path)
    absent = [corner for corner in CORNERS if corner not in transistor]
    if absent:
        raise PlotError(f"{path}: conversion_gain missing at {', '.join(absent)}")

    # model_agreement is the model's error, so the model's gain is the sum
    error = _corner_values(rows, "model_agreement", path)
    if not any(row["row"] == "model_agreement" for row in rows):
        return [transistor[corner] for corner in CORNERS], None
    absent = [corner for corner in CORNERS if corner not in error]
    if absent:
        raise PlotError(f"{path}: model_agreement missing at {', '.join(absent)}")
    return ([transistor[corner] for corner in CORNERS],
            [transistor[corner] + error[corner] for corner in CORNERS])


# -----------------------------------------------------------------------------
# Spectrum and response arithmetic
# -----------------------------------------------------------------------------

def spectrum(time, values, start, stop):
    """Peak amplitude of every DFT bin over a window of whole periods."""
    time, values = measure.window(time, values, start, stop)
    count = len(values)

    # the window holds whole periods of every tone and product, so no taper
    # is applied and each one falls on its own bin
    amplitude = 2 * np.abs(np.fft.rfft(values)) / count
    amplitude[0] /= 2
    frequency = np.fft.rfftfreq(count, time[1] - time[0])
    return frequency, amplitude


def twotone_spectrum(time, output):
    """Spectrum of the whole-mixer two-tone window, once its tones have passed
    the coherence check."""
    model_fit.two_tone_phasors(time, output, *model_bench.FRONT_WINDOW, model_bench.FRONT_LEAD)
    return spectrum(time, output, *model_bench.FRONT_WINDOW)


def on_bin(frequency, start, stop):
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-3:
        raise PlotError(f"{frequency / 1e6:g} MHz does not fall on a bin of the window")
    return int(round(periods))


def transimpedance_db(path):
    plot = raw.single(path)
    frequency = raw.vector(plot, "frequency").real
    response = np.abs(raw.vector(plot, "v(ifp)") - raw.vector(plot, "v(ifn)"))
    if frequency[0] > AC_START_HZ * 1.001 or frequency[-1] < AC_STOP_HZ * 0.999:
        raise PlotError(f"{path}: sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"short of {AC_START_HZ:g} to {AC_STOP_HZ:g} Hz")
    if np.any(response <= 0) or not np.all(np.isfinite(response)):
        raise PlotError(f"{path}: transimpedance is zero or not finite")
    return frequency, 20 * np.log10(response)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_gain(values_path, path):
    transistor, model = gain_series(values_path)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    positions = np.arange(len(CORNERS))

    axes.plot(positions, transistor, "o", markersize=7, label="transistor level")
    if model is not None:
        axes.plot(positions, model, "x", markersize=8, markeredgewidth=2, label="real-number model")
    axes.axhline(GAIN_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1,
                 label=f"limit, {GAIN_LIMIT_DB:g} dB minimum")

    everything = transistor + (model or []) + [GAIN_LIMIT_DB]
    axes.set_ylim(min(everything) - 1.5, max(everything) + 1.5)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_xticks(positions, CORNERS)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(loc="best")
    _save(pyplot, figure, path)


def plot_if_response(ac_folder, path):
    curves = {}
    for corner in CORNERS:
        curves[corner] = transimpedance_db(Path(ac_folder) / corner / "ac.raw")

    pyplot = _pyplot()
    from matplotlib.ticker import EngFormatter
    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    for corner, (frequency, response) in curves.items():
        axes.semilogx(frequency, response, linewidth=1.3, label=corner)
    axes.set_xlim(AC_START_HZ, AC_STOP_HZ)
    axes.xaxis.set_major_formatter(EngFormatter(sep=" "))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance |v(ifp) - v(ifn)| (dB\u03a9)")
    axes.grid(True, which="minor", alpha=0.1)
    axes.legend(loc="lower left")
    _save(pyplot, figure, path)


def plot_twotone_spectrum(raw_path, path):
    plot = raw.single(raw_path)
    time = raw.vector(plot, "time").real
    output = (raw.vector(plot, "v(ifp)") - raw.vector(plot, "v(ifn)")).real
    frequency, amplitude = twotone_spectrum(time, output)
    shown = frequency <= SPECTRUM_STOP_HZ * 1.0001
    level = 20 * np.log10(np.maximum(amplitude, SPECTRUM_FLOOR_V))
    floor = 20 * math.log10(SPECTRUM_FLOOR_V)

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    axes.vlines(frequency[shown] / 1e6, floor, level[shown], color="0.55", linewidth=1.5)
    axes.plot(frequency[shown] / 1e6, level[shown], ".", color="0.55")

    # tones and products
    for tones, marker, colour, label in ((model_fit.TONES, "o", "tab:blue", "tones, 25 and 31.25 MHz"),
                                         (model_fit.PRODUCTS, "s", "tab:red", "third-order products, 18.75 and 37.5 MHz")):
        bins = [on_bin(tone, *model_bench.FRONT_WINDOW) for tone in tones]
        axes.plot(frequency[bins] / 1e6, level[bins], marker, color=colour, markersize=7, label=label)
        for index in bins:
            axes.annotate(f"{level[index]:.1f}", (frequency[index] / 1e6, level[index]),
                          textcoords="offset points", xytext=(0, 7), ha="center", fontsize=8)

    axes.set_xlim(-2, SPECTRUM_STOP_HZ / 1e6 + 2)
    axes.set_ylim(max(floor, level[shown].min() - 10), level[shown].max() + 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBV, peak)")
    axes.legend(loc="upper right")
    _save(pyplot, figure, path)


def draw_layout(gds, layer_properties, path):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"),
                       ("grid-style0", "invisible"), ("grid-style1", "invisible"),
                       ("grid-style2", "invisible"), ("grid-ruler-color", "#000000"),
                       ("grid-show-ruler", "true")):
        view.set_config(key, value)
    view.load_layout(str(gds), str(layer_properties), True)
    view.max_hier()

    # margin below the cell keeps the scale bar off the drawing
    width, height = int(WIDTH_INCHES * DPI), int(HEIGHT_INCHES * DPI)
    view.resize(width, height)
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise PlotError(f"{gds}: top cell is empty")
    view.zoom_box(db.DBox(box.left - 0.03 * box.width(), box.bottom - 0.14 * box.height(),
                          box.right + 0.03 * box.width(), box.top + 0.03 * box.height()))
    view.save_image(str(path), width, height)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _existing(path, kind):
    path = Path(path)
    if kind == "folder" and not path.is_dir() or kind == "file" and not path.is_file():
        raise PlotError(f"{path}: no such {kind}")
    return path


def main(argv=None):
    kit_properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    parser = argparse.ArgumentParser(prog="python3 -m blovey.plots", description="Draw the datasheet plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)} (all when none is named)")
    parser.add_argument("--values", default="build/signoff/blovey/spec/values.csv",
                        help="values.csv with conversion_gain rows at every corner")
    parser.add_argument("--ac", default="build/signoff/plots_ac/spec/ac",
                        help="ac bench folder holding CORNER/ac.raw")
    parser.add_argument("--twotone", default="build/signoff/twotone_levels/spec/model/tt_rf_dbm_-30.0/front.raw",
                        help="whole-mixer two-tone record of the model bench at tt")
    parser.add_argument("--layout", default="build/layout", help="folder holding CELL.gds")
    parser.add_argument("--layer-properties", default=str(kit_properties), help="kit .lyp file")
    parser.add_argument("--out", default="doc/plots", help="folder the PNG files go into")
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    chosen = [name for name in PLOTS if not arguments.plots or name in arguments.plots]

    try:
        out = _existing(arguments.out, "folder")
        if "conversion_gain" in chosen:
            plot_gain(_existing(arguments.values, "file"), out / "conversion_gain.png")
        if "if_response" in chosen:
            plot_if_response(_existing(arguments.ac, "folder"), out / "if_response.png")
        if "twotone_spectrum" in chosen:
            plot_twotone_spectrum(_existing(arguments.twotone, "file"), out / "twotone_spectrum.png")
        if "layout" in chosen:
            properties = _existing(arguments.layer_properties, "file")
            for cell in DRAWN:
                gds = _existing(Path(arguments.layout) / f"{cell}.gds", "file")
                draw_layout(gds, properties, out / f"layout_{cell}.png")
    except (PlotError, RawError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
