# =============================================================================
# model_bench.py          The model bench: block runs, fit, model, figures
# =============================================================================
# signoff runs this once a corner with SIGNOFF_HEADER (models, corner,
# options), SIGNOFF_NETLIST (the cells, drawn ones extracted) and SIGNOFF_DIR.
# It simulates three decks of benches/model at that corner:
#
#   front.sp  the whole mixer at the real LO with the X nodes probed: the
#             transistor conversion gain, Gc (IF current into X over RF-port
#             voltage) and Zin
#   held.sp   two IF tones through the held front end, Crf widened as in the
#             noise bench: the cubic of the port-to-X current, G3
#   tia.sp    two current tones into the X nodes of the held core: the
#             transimpedance cubic r3, and an ac sweep for r1 and fp
#
# It writes model_params.txt, runs the model (model/*.sv) in Icarus with one
# tone for conversion gain and two for IIP3, and prints iip3_dbm and
# cg_error_db with the figures behind them. Any failed simulation or fit
# exits non-zero.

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

RF_HZ = 5.525e9
IF_HZ = 25e6
SOURCE_OHMS = 100.0

# windows: the whole mixer after 100 ns of settling, 220 LO periods; the held
# runs after 300 ns, 4 and 5 periods of the tones; the model after its pole
# has settled
FRONT_WINDOW = (100e-9, 140e-9)
HELD_WINDOW = (300e-9, 460e-9)
MODEL_WINDOW = (40e-9, 200e-9)

# the two-tone level of the model and of the held runs: that of the
# transistor two-tone bench (row iip3_transistors)
TWO_TONE_DBM = -25.0
CONVERSION_DBM = -30.0

TWO_TONE_EMF = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (TWO_TONE_DBM / 10))

# The held path passes about pi/2 times the running Gc, so at equal port
# voltage its X nodes would carry more current than they do in the running
# mixer. The held tones are set so that the X current per tone equals the
# running one at the two-tone level, and G3 is taken only when the two agree
# within HELD_MATCH_DB.
COMMUTATION = 2 / math.pi
HELD_MATCH_DB = 0.5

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
    body = (DECKS / f"{name}.sp").read_text()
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


def phasor(plot, name, frequency, window):
    time = raw.vector(plot, "time").real
    return measure.tone_phasor(time, raw.vector(plot, name).real, frequency, *window)


def difference(plot, first, second):
    return raw.vector(plot, first).real - raw.vector(plot, second).real


def x_current(plot):
    """Differential current into the CCII X pins: half of i(vxp) - i(vxn)."""
    return difference(plot, "i(vxp)", "i(vxn)") / 2


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def front(folder, header, netlist):
    """Transistor conversion gain, Gc and Zin of the whole mixer at the real LO."""
    simulate("front", folder, header, netlist, {})
    plot = raw.single(folder / "front.raw")
    time = raw.vector(plot, "time").real
    emf = measure.tone_phasor(time, difference(plot, "v(rfsp)", "v(rfsn)"), RF_HZ, *FRONT_WINDOW)
    port = measure.tone_phasor(time, difference(plot, "v(rfp)", "v(rfn)"), RF_HZ, *FRONT_WINDOW)
    current = measure.tone_phasor(time, x_current(plot), IF_HZ, *FRONT_WINDOW)
    output = measure.tone_phasor(time, difference(plot, "v(ifp)", "v(ifn)"), IF_HZ, *FRONT_WINDOW)
    if min(abs(emf), abs(port), abs(current), abs(output)) <= 0 or abs(emf - port) <= 0:
        raise MeasureError("front: a tone is missing from the record")
    zin = SOURCE_OHMS * port / (emf - port)
    return {"zin": zin, "gc": abs(current) / abs(port), "cg_db": 20 * math.log10(abs(output) / abs(port)),
            "divider": abs(port) / abs(emf)}


def held(folder, header, netlist, tone):
    """Port-to-X cubic of the held front end with EMF tones of amplitude 2 tone."""
    simulate("held", folder, header, netlist, {"tone": tone})
    plot = raw.single(folder / "held.raw")
    time = raw.vector(plot, "time").real
    emf, _ = model_fit.two_tone_phasors(time, difference(plot, "v(rfsp)", "v(rfsn)"), *HELD_WINDOW)
    port, _ = model_fit.two_tone_phasors(time, difference(plot, "v(rfp)", "v(rfn)"), *HELD_WINDOW)
    current, products = model_fit.two_tone_phasors(time, x_current(plot), *HELD_WINDOW)
    g1, g3, quadrature = model_fit.cubic(port, current, products)
    note(f"held front end, {2 * tone * 1e3:.4g} mV tones: g1 {g1 * 1e3:.4g} mS, g3 {g3:.4g} A/V^3, "
         f"cubic {quadrature:.0f} deg off phase")
    return {"g1": g1, "g3": g3, "divider": float(np.mean(np.abs(port)) / np.mean(np.abs(emf))),
            "current": float(np.mean(np.abs(current)))}


def tia(folder, header, netlist, itone):
    simulate("tia", folder, header, netlist, {"itone": itone})
    plot = raw.single(folder / "tia.raw")
    time = raw.vector(plot, "time").real
    current, _ = model_fit.two_tone_phasors(time, x_current(plot), *HELD_WINDOW)
    output, products = model_fit.two_tone_phasors(time, difference(plot, "v(ifp)", "v(ifn)"), *HELD_WINDOW)
    a, c, quadrature = model_fit.cubic(current, output, products)
    note(f"transimpedance: {a:.5g} ohm at the tones, r3/r1 {c / a:.4g} 1/A^2, cubic {quadrature:.0f} deg off phase")
    sweep = raw.single(folder / "tia_ac.raw")
    frequency = raw.vector(sweep, "frequency").real
    response = (raw.vector(sweep, "v(ifp)") - raw.vector(sweep, "v(ifn)")) / \
        ((raw.vector(sweep, "i(vxp)") - raw.vector(sweep, "i(vxn)")) / 2)
    r1, fp = model_fit.single_pole(frequency, response, IF_HZ)
    return {"r1": r1, "r3": r1 * c / a, "fp": fp}


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def compile_model(folder):
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return binary


def run_model(folder, binary, params_file, tone_dbm, tones):
    record = folder / f"model_{tones}tone.txt"
    record.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_file}", f"+tone_dbm={tone_dbm}",
                             f"+tones={tones}", f"+record={record}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not record.is_file():
        raise BenchError(f"model run failed: {(result.stdout + result.stderr).strip()}")
    try:
        data = np.loadtxt(record)
    except ValueError as error:
        raise BenchError(f"model record {record.name} is unreadable: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 1000:
        raise BenchError(f"model record {record.name} has the wrong shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def model_conversion_db(folder, binary, params_file):
    time, _, port, output = run_model(folder, binary, params_file, CONVERSION_DBM, 1)
    port_amplitude = measure.tone_amplitude(time, port, IF_HZ, *MODEL_WINDOW)
    output_amplitude = measure.tone_amplitude(time, output, IF_HZ, *MODEL_WINDOW)
    if port_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("model: a tone is missing from the conversion record")
    return 20 * math.log10(output_amplitude / port_amplitude)


def model_iip3_dbm(folder, binary, params_file, tone_dbm=TWO_TONE_DBM):
    time, emf, _, output = run_model(folder, binary, params_file, tone_dbm, 2)
    emf_tones, _ = model_fit.two_tone_phasors(time, emf, *MODEL_WINDOW)
    output_tones, products = model_fit.two_tone_phasors(time, output, *MODEL_WINDOW)
    tone_dbm = model_fit.available_dbm(float(np.mean(np.abs(emf_tones))), SOURCE_OHMS)
    return model_fit.iip3_dbm(tone_dbm, output_tones, products)


# -----------------------------------------------------------------------------
# The bench
# -----------------------------------------------------------------------------

def bench():
    header, netlist, folder = environment()
    binary = compile_model(folder)

    # running front end: Gc, Zin and the transistor conversion gain
    running = front(folder, header, netlist)
    emit("cg_transistor_db", running["cg_db"])
    emit("gc_ms", running["gc"] * 1e3)
    target = running["gc"] * running["divider"] * TWO_TONE_EMF

    # held front end, driven again so that its X current matches the running one
    first = held(folder, header, netlist, TWO_TONE_EMF / 2)
    note(f"running Gc is {20 * math.log10(running['gc'] / first['g1'] / COMMUTATION):+.2f} dB "
         f"from 2/pi of the held g1")
    path = held(folder, header, netlist, target / (first["g1"] * first["divider"]) / 2)
    match_db = 20 * math.log10(path["current"] / target)
    emit("held_match_db", match_db)
    if abs(match_db) > HELD_MATCH_DB:
        raise MeasureError(f"held X current is {match_db:+.2f} dB from the running one at the two-tone "
                           f"level, outside {HELD_MATCH_DB} dB, so G3 is not taken from it")

    # v_held = v_port Gc / g1 gives the same X current, so G3 = g3 (Gc / g1)^3
    g3 = path["g3"] * (running["gc"] / path["g1"]) ** 3
    stage = tia(folder, header, netlist, target)
    values = {"zin_re_ohm": running["zin"].real, "zin_im_ohm": running["zin"].imag, "gc_s": running["gc"],
              "g3_s_per_v2": g3, "r1_ohm": stage["r1"], "r3_ohm_per_a2": stage["r3"], "fp_hz": stage["fp"]}
    params_file = folder / "model_params.txt"
    model_fit.write_parameters(params_file, values)
    for name in model_fit.PARAMETERS:
        note(f"{name} = {values[name]:.6g}")

    model_cg = model_conversion_db(folder, binary, params_file)
    emit("cg_model_db", model_cg)
    emit("cg_error_db", model_cg - running["cg_db"])
    emit("iip3_dbm", model_iip3_dbm(folder, binary, params_file))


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
