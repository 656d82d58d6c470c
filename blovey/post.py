# =============================================================================
# post.py                 Figures of each bench from its raw files
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from blovey import measure, raw
from blovey.measure import MeasureError
from blovey.raw import RawError

RF_HZ = 5.525e9
LO_HZ = 5.5e9
IF_HZ = 25e6
LO_PERIOD = 1 / LO_HZ

# conversion window: 100 ns settling, then 220 LO periods. The tones are read
# again one window earlier to check that they sit at their nominal frequencies.
WINDOW_START = 100e-9
WINDOW_STOP = 140e-9
WINDOW_LEAD = 40e-9

# offset window: 35 ns settling, then 55 LO periods
OFFSET_START = 35e-9
OFFSET_STOP = 45e-9

# noise sources and the output side of the estimate: the IF load and the Z
# copies (M8 and M9 of each ccii)
SOURCE_RESISTORS = {"rsrcp", "rsrcn"}
OUTPUT_SIDE = re.compile(r"\.xload\.|\.xc[pn]\.xm[89]\.", re.IGNORECASE)
OUTPUT_WEIGHT = (math.pi / 2) ** 2

# startup timing: supply ramp, LO start, then en low with the reference and
# the LO off, and en high again with the LO back 40 ns and the reference
# 10 ns before it
RAMP_END = 100e-9
LO_START = 500e-9
PD_START = 700e-9
LO_RESTART = 960e-9
WAKE = 1000e-9
RUN_END = 1400e-9
SETTLE_BAND = 0.010
SPAN = 40e-9

# nodes held by a loop, then the self-biased ones
SETTLE_NODES = {"x_p": "v(xdut.x_p)", "x_n": "v(xdut.x_n)",
                "gate ccii_p": "v(xdut.xcore.xcp.pg)", "gate ccii_n": "v(xdut.xcore.xcn.pg)",
                "y": "v(xdut.xcore.y)", "nbias": "v(xdut.xcore.nbias)", "pbias": "v(xdut.pbias)",
                "gate bias": "v(xdut.xlo.gate_bias)"}


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def load(folder, name):
    return raw.single(Path(folder) / name)


def gate_drift(time, plot, start, stop, span=22 * LO_PERIOD):
    """Largest move of a quad gate's mean over whole LO periods across a window."""
    drift = 0.0
    for net in ("v(xdut.lo_p)", "v(xdut.lo_n)"):
        gate = raw.vector(plot, net)
        first = measure.mean(time, gate, start, start + span)
        last = measure.mean(time, gate, stop - span, stop)
        drift = max(drift, abs(last - first))
    return drift


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def conversion(folder):
    plot = load(folder, "conversion.raw")
    time = raw.vector(plot, "time").real
    rf = raw.vector(plot, "v(rfp)") - raw.vector(plot, "v(rfn)")
    output = raw.vector(plot, "v(ifp)") - raw.vector(plot, "v(ifn)")
    common = (raw.vector(plot, "v(ifp)") + raw.vector(plot, "v(ifn)")) / 2
    rf_amplitude = measure.tone_amplitude(time, rf, RF_HZ, WINDOW_START, WINDOW_STOP, WINDOW_LEAD)
    if_amplitude = measure.tone_amplitude(time, output, IF_HZ, WINDOW_START, WINDOW_STOP, WINDOW_LEAD)
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise MeasureError("a tone is missing from the record")
    emit("cg_db", 20 * math.log10(if_amplitude / rf_amplitude))
    power = measure.supply_power(time, raw.vector(plot, "i(vdd)"), supply_volts(), WINDOW_START, WINDOW_STOP)
    emit("power_mw", power * 1e3)
    emit("lo_leak_mv", abs(measure.bin_phasor(time, output, LO_HZ, WINDOW_START, WINDOW_STOP)) * 1e3)
    emit("out_cm_v", measure.mean(time, common, WINDOW_START, WINDOW_STOP))
    emit("gate_drift_mv", gate_drift(time, plot, WINDOW_START, WINDOW_STOP) * 1e3)
    gates = np.maximum(raw.vector(plot, "v(xdut.lo_p)").real, raw.vector(plot, "v(xdut.lo_n)").real)
    emit("gate_peak_v", float(gates.max()))

    # CMFB headroom: amplifier tail and centre-node current sources below vdd
    volts = supply_volts()
    emit("cmfb_tail_headroom_v", volts - measure.mean(time, raw.vector(plot, "v(xdut.xcore.xload.tail)"),
                                                      WINDOW_START, WINDOW_STOP))
    emit("centre_headroom_v", volts - measure.mean(time, raw.vector(plot, "v(xdut.xcore.xload.centre)"),
                                                   WINDOW_START, WINDOW_STOP))
    emit("cmfb_out_v", measure.mean(time, raw.vector(plot, "v(xdut.cm)"), WINDOW_START, WINDOW_STOP))


def ac(folder):
    plot = load(folder, "ac.raw")
    frequency = raw.vector(plot, "frequency").real
    transimpedance = raw.vector(plot, "v(ifp)") - raw.vector(plot, "v(ifn)")
    emit("if_bw_mhz", measure.bandwidth(frequency, transimpedance) / 1e6)
    emit("zt_kohm", abs(measure.value_at(frequency, transimpedance, IF_HZ)) / 1e3)
    for side in ("p", "n"):
        impedance = raw.vector(plot, f"v(cx{side})") / raw.vector(plot, f"i(vx{side})")
        emit("zx_ohm", abs(measure.value_at(frequency, impedance, IF_HZ)))


def stability(folder):
    loops = [("pm_ccii_deg", "ccii_p", "v(cxp)", "i(vprp)"),
             ("pm_ccii_deg", "ccii_n", "v(cxn)", "i(vprn)"),
             ("pm_cmfb_deg", "cmfb_diff", "v(cmd)", "i(vpcm)"),
             ("pm_cmfb_deg", "cmfb_ground", "v(cmd)", "i(vpcm)")]
    for figure, loop, driver, probe in loops:
        voltage_run = load(folder, f"stability_{loop}_v.raw")
        current_run = load(folder, f"stability_{loop}_i.raw")
        frequency = raw.vector(voltage_run, "frequency").real
        if not np.array_equal(frequency, raw.vector(current_run, "frequency").real):
            raise MeasureError(f"{loop}: the two probe runs were swept differently")
        gain = measure.loop_gain(raw.vector(voltage_run, driver), raw.vector(current_run, probe))
        margin, crossing = measure.phase_margin(frequency, gain)
        emit(figure, margin)
        emit(f"unity_{loop}_mhz", crossing / 1e6)


def offset(folder):
    plot = load(folder, "offset.raw")
    time = raw.vector(plot, "time").real
    output = raw.vector(plot, "v(ifp)") - raw.vector(plot, "v(ifn)")
    emit("offset_mv", measure.mean(time, output, OFFSET_START, OFFSET_STOP) * 1e3)
    emit("gate_drift_mv", gate_drift(time, plot, OFFSET_START, OFFSET_STOP) * 1e3)


def noise(folder):
    plots = raw.read(Path(folder) / "noise.raw")
    densities = next((plot for name, plot in plots.items() if "Spectral" in name), None)
    if densities is None:
        raise RawError("noise.raw holds no spectral density plot")
    totals = measure.device_totals(densities)
    missing = SOURCE_RESISTORS - set(totals)
    if missing:
        raise MeasureError(f"no noise density for {', '.join(sorted(missing))}")
    if not any(OUTPUT_SIDE.search(name) for name in totals):
        raise MeasureError("no output-side device found among the noise sources")
    emit("nf_dsb_db", measure.noise_figure_db(totals, lambda name: name in SOURCE_RESISTORS,
                                              OUTPUT_WEIGHT, lambda name: bool(OUTPUT_SIDE.search(name))))


def startup(folder):
    plot = load(folder, "startup.raw")
    time = raw.vector(plot, "time").real
    if time[-1] < RUN_END * (1 - 1e-6):
        raise MeasureError("startup record ends early")
    step = 2e-12
    uniform = np.arange(0, round(RUN_END / step) + 1) * step

    def resampled(name):
        return np.interp(uniform, time, raw.vector(plot, name).real)

    def lo_settling(values, start, stop):
        """Settling of the LO-period means from start, against their last span, and their end drift."""
        means = measure.period_means(uniform, values, LO_PERIOD, start, stop)
        ends = start + LO_PERIOD * np.arange(1, len(means) + 1)
        last = ends > stop - SPAN
        final = means[last].mean()
        settle = measure.settling_time(np.concatenate(([start], ends)), np.concatenate(([means[0]], means)),
                                       start, final, SETTLE_BAND)
        halves = np.array_split(means[last], 2)
        return settle, abs(halves[1].mean() - halves[0].mean())

    nodes = {"common mode": (resampled("v(ifp)") + resampled("v(ifn)")) / 2}
    nodes.update((label, resampled(net)) for label, net in SETTLE_NODES.items())
    idle_settle, lo_settle, wake, end_drift, wake_drift = 0.0, 0.0, 0.0, 0.0, 0.0
    slowest = ("", -1.0)
    slowest_wake = ("", -1.0)
    for label, values in nodes.items():
        # LO absent: settled against the last span before the LO starts
        idle = uniform < LO_START
        final = measure.mean(uniform, values, LO_START - SPAN, LO_START)
        node_settle = measure.settling_time(uniform[idle], values[idle], RAMP_END, final, SETTLE_BAND)
        idle_settle = max(idle_settle, node_settle)
        node_lo, drift = lo_settling(values, LO_START, PD_START)
        lo_settle = max(lo_settle, node_lo)
        end_drift = max(end_drift, drift)
        if max(node_settle, node_lo) > slowest[1]:
            slowest = (label, max(node_settle, node_lo))
        node_wake, drift = lo_settling(values, WAKE, RUN_END)
        wake = max(wake, node_wake)
        wake_drift = max(wake_drift, drift)
        if node_wake > slowest_wake[1]:
            slowest_wake = (label, node_wake)
    emit("settle_ns", max(idle_settle, lo_settle) * 1e9)
    emit("idle_settle_ns", idle_settle * 1e9)
    emit("lo_settle_ns", lo_settle * 1e9)
    emit("wake_ns", wake * 1e9)
    emit("end_drift_mv", end_drift * 1e3)
    emit("wake_end_drift_mv", wake_drift * 1e3)
    print(f"startup: slowest node is {slowest[0]}, after wake-up {slowest_wake[0]}", file=sys.stderr)

    gates = np.maximum(resampled("v(xdut.lo_p)"), resampled("v(xdut.lo_n)"))
    emit("gate_peak_v", float(gates[uniform < PD_START].max()))
    emit("gate_peak_pd_v", float(gates[uniform >= PD_START].max()))
    supply = -resampled("i(vdd)")
    emit("idle_ma", measure.mean(uniform, supply, LO_START - SPAN, LO_START) * 1e3)
    emit("pd_ua", measure.mean(uniform, supply, LO_RESTART - 10e-9 - SPAN, LO_RESTART - 10e-9) * 1e6)
    emit("out_cm_v", float(nodes["common mode"][(uniform > PD_START - SPAN) & (uniform < PD_START)].mean()))


BENCHES = {"conversion": conversion, "ac": ac, "stability": stability, "offset": offset,
           "noise": noise, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blovey.post", description="Print a bench's figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder that holds the bench's raw files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments.dir)
    except (MeasureError, RawError) as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
