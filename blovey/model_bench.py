# =============================================================================
# model_bench.py          The model bench: block runs, fit, model, figures
# =============================================================================
# signoff runs this once a corner with SIGNOFF_HEADER (models, corner,
# options), SIGNOFF_NETLIST (the cells, drawn ones extracted) and SIGNOFF_DIR.
# It simulates two decks of benches/model at that corner:
#
#   front.sp  the whole mixer at the real LO with two RF tones and the X nodes
#             probed: the transistor conversion gain and intercept, Zin, Gc
#             (X current over RF-port voltage) and the cubic of the whole
#             running chain, referred to the RF port (G3)
#   tia.sp    an ac sweep of the held core driven at X: r1 and fp
#
# It writes model_params.txt, runs the model (model/*.sv) in Icarus with the
# same two tones, and prints the figures of both. The tone level is
# SIGNOFF_RF_DBM when signoff sets it (--at rf_dbm=...), else TWO_TONE_DBM.
# Any failed simulation or fit exits non-zero.

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from blovey import measure, model_fit, raw
from blovey.measure import MeasureError
from blovey.raw import RawError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "blovey.sv", ROOT / "model" / "blovey_tb.sv"]

RF_TONES = (5.525e9, 5.53125e9)
SOURCE_OHMS = 100.0
TWO_TONE_DBM = -30.0

# windows and the leads of their coherence checks: the whole mixer after
# 240 ns of settling, 880 LO periods; the model after its pole has settled.
# A single -35 dBm tone at ss_cold_lowrc left -79 dBc in the 18.75 MHz bin
# of a window opened at 100 ns and -98 dBc in one opened at 260 ns (design
# notes, 4.7), and a product counts only 20 dB above that leak.
FRONT_WINDOW = (240e-9, 400e-9)
FRONT_LEAD = 40e-9
MODEL_WINDOW = (40e-9, 200e-9)
MODEL_LEAD = 20e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class BenchError(RuntimeError):
    pass


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def tone_level_dbm():
    text = os.environ.get("SIGNOFF_RF_DBM")
    if text is None:
        return TWO_TONE_DBM
    try:
        level = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RF_DBM is {text!r}, not a number") from None
    if not -60 <= level <= 0:
        raise BenchError(f"SIGNOFF_RF_DBM is {level:g} dBm, outside -60 to 0 dBm")
    return level


def emf_amplitude(tone_dbm):
    """Peak differential EMF of one tone of that available power from the source."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (tone_dbm / 10))


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not pdk.is_dir():
        raise BenchError(f"{pdk} does not exist")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=pdk))
    return header, netlist, folder


def simulate(name, folder, header, netlist, params):
    """Run benches/model/NAME.sp behind the corner's header and the cells."""
    body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'netlist' / 'blovey.spice'}"]
    lines += [f".param {key} = {value:.9g}" for key, value in params.items()]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + rest)
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    environment_vars = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment_vars).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or "error" in text.lower().replace("reltol", ""):
        fatal = [line for line in text.splitlines() if "error" in line.lower()]
        raise BenchError(f"{name}.sp failed (status {status}): {'; '.join(fatal[:3]) or 'see ' + name + '.log'}")
    note(f"{name}.sp done")


def difference(plot, first, second):
    return raw.vector(plot, first).real - raw.vector(plot, second).real


def x_current(plot):
    """Differential current into the CCII X pins: half of i(vxp) - i(vxn)."""
    return difference(plot, "i(vxp)", "i(vxn)") / 2


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def front_phasors(plot):
    """Tone phasors of the whole-mixer record: source EMF and RF port at the
    RF tones, X current and IF output at the IF tones and products."""
    time = raw.vector(plot, "time").real
    phasors = {}
    for name, (first, second) in (("emf", ("v(rfsp)", "v(rfsn)")), ("port", ("v(rfp)", "v(rfn)"))):
        phasors[name] = measure.tone_phasors(time, difference(plot, first, second), RF_TONES,
                                             *FRONT_WINDOW, FRONT_LEAD)
    phasors["current"], phasors["current_products"] = \
        model_fit.two_tone_phasors(time, x_current(plot), *FRONT_WINDOW, FRONT_LEAD)
    phasors["output"], phasors["products"] = \
        model_fit.two_tone_phasors(time, difference(plot, "v(ifp)", "v(ifn)"), *FRONT_WINDOW, FRONT_LEAD)
    return phasors


def front_figures(phasors):
    """Transistor two-tone figures, Zin, Gc and the chain's cubic.

    The cubic of the X current and the cubic of the whole chain at the output
    stand at different angles from their linear terms, by an amount that
    depends on the corner (design notes, 8.6), so a cubic taken at X and one
    taken from a held transimpedance stage do not add to the chain's. The
    chain's cubic is therefore taken whole, from the output over the RF-port
    voltage, and referred to the port through Gc: G3 = Gc c / a. The X
    current's own cubic is kept as g3_front, the front end's share.
    """
    figures = model_fit.two_tone_figures(phasors["emf"], phasors["port"], phasors["output"],
                                         phasors["products"], SOURCE_OHMS)
    impedances = []
    for emf, port in zip(phasors["emf"], phasors["port"]):
        if abs(port) <= 0 or abs(emf - port) <= 0:
            raise MeasureError("front: an RF tone is missing from the record")
        impedances.append(SOURCE_OHMS * port / (emf - port))
    gc, g3_front, front_quadrature = model_fit.cubic(phasors["port"], phasors["current"],
                                                     phasors["current_products"])
    a, c, quadrature = model_fit.cubic(phasors["port"], phasors["output"], phasors["products"])
    figures.update(zin=complex(np.mean(impedances)), gc=gc, g3=gc * c / a, quadrature=quadrature,
                   g3_front=g3_front, front_quadrature=front_quadrature)
    return figures


def front(folder, header, netlist, tone_dbm):
    simulate("front", folder, header, netlist, {"tone": emf_amplitude(tone_dbm) / 2})
    figures = front_figures(front_phasors(raw.single(folder / "front.raw")))
    note(f"running mixer: Gc {figures['gc'] * 1e3:.4g} mS, chain G3 {figures['g3']:.4g} A/V^3, "
         f"{figures['quadrature']:.0f} deg off phase; X current alone {figures['g3_front']:.4g} A/V^3, "
         f"{figures['front_quadrature']:.0f} deg off phase")
    return figures


def tia(folder, header, netlist):
    """r1 and fp of the transimpedance stage from its ac sweep."""
    simulate("tia", folder, header, netlist, {})
    sweep = raw.single(folder / "tia_ac.raw")
    frequency = raw.vector(sweep, "frequency").real
    response = (raw.vector(sweep, "v(ifp)") - raw.vector(sweep, "v(ifn)")) / \
        ((raw.vector(sweep, "i(vxp)") - raw.vector(sweep, "i(vxn)")) / 2)
    r1, fp = model_fit.single_pole(frequency, response, model_fit.TONES[0])
    note(f"transimpedance: r1 {r1:.5g} ohm, pole {fp / 1e6:.4g} MHz")
    return {"r1": r1, "fp": fp}


def compile_model(folder):
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return binary


def run_model(folder, binary, params_file, tone_dbm, power_down_ns=None):
    """Model record; power_down_ns=(start, stop) holds en low between them."""
    record = folder / "model_twotone.txt"
    record.unlink(missing_ok=True)
    options = [] if power_down_ns is None else [f"+power_down_ns={power_down_ns[0]}", f"+wake_ns={power_down_ns[1]}"]
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_file}", f"+tone_dbm={tone_dbm}",
                             f"+record={record}"] + options, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not record.is_file():
        raise BenchError(f"model run failed: {(result.stdout + result.stderr).strip()}")
    try:
        data = np.loadtxt(record)
    except ValueError as error:
        raise BenchError(f"model record {record.name} is unreadable: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 1000:
        raise BenchError(f"model record {record.name} has the wrong shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def model_figures(folder, binary, params_file, tone_dbm):
    """Two-tone figures of the model, read as the transistor record is read."""
    time, emf, port, output = run_model(folder, binary, params_file, tone_dbm)
    emf_tones, _ = model_fit.two_tone_phasors(time, emf, *MODEL_WINDOW, MODEL_LEAD)
    port_tones, _ = model_fit.two_tone_phasors(time, port, *MODEL_WINDOW, MODEL_LEAD)
    output_tones, products = model_fit.two_tone_phasors(time, output, *MODEL_WINDOW, MODEL_LEAD)
    return model_fit.two_tone_figures(emf_tones, port_tones, output_tones, products, SOURCE_OHMS)


# -----------------------------------------------------------------------------
# The bench
# -----------------------------------------------------------------------------

def bench():
    header, netlist, folder = environment()
    tone_dbm = tone_level_dbm()
    binary = compile_model(folder)

    # whole mixer on transistors
    transistors = front(folder, header, netlist, tone_dbm)
    emit("tone_dbm", transistors["tone_dbm"])
    emit("cg_transistor_db", transistors["cg_db"])
    emit("iip3_transistor_dbm", transistors["iip3_dbm"])
    emit("iip3_transistor_lower_dbm", transistors["iip3_lower_dbm"])
    emit("iip3_transistor_upper_dbm", transistors["iip3_upper_dbm"])
    emit("im3_lower_dbc", transistors["im3_lower_dbc"])
    emit("im3_upper_dbc", transistors["im3_upper_dbc"])
    emit("gc_ms", transistors["gc"] * 1e3)

    emit("cubic_quadrature_deg", transistors["quadrature"])

    # transimpedance and IF pole
    stage = tia(folder, header, netlist)
    values = {"zin_re_ohm": transistors["zin"].real, "zin_im_ohm": transistors["zin"].imag,
              "gc_s": transistors["gc"], "g3_s_per_v2": transistors["g3"], "r1_ohm": stage["r1"],
              "fp_hz": stage["fp"]}
    params_file = folder / "model_params.txt"
    model_fit.write_parameters(params_file, values)
    for name in model_fit.PARAMETERS:
        note(f"{name} = {values[name]:.6g}")

    # the model at the same level
    model = model_figures(folder, binary, params_file, tone_dbm)
    emit("cg_model_db", model["cg_db"])
    emit("cg_error_db", model["cg_db"] - transistors["cg_db"])
    emit("iip3_dbm", model["iip3_dbm"])
    emit("iip3_error_db", model["iip3_dbm"] - transistors["iip3_dbm"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blovey.model_bench",
                                     description="Extract the model's parameters at one corner and print its figures.")
    parser.parse_args(argv)
    try:
        bench()
    except (BenchError, MeasureError, RawError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
