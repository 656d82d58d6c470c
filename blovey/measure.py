# =============================================================================
# measure.py              Tone, power, bandwidth, margin and settling
# =============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# A tone 5.5 kHz off 25 MHz turns 0.32 deg across a 160 ns window and leaks
# into its neighbouring bins at about -60 dBc. At 0.05 deg the leak stays
# near -77 dBc.
DRIFT_LIMIT_DEG = 0.05
TONE_SHARE = 0.01


# -----------------------------------------------------------------------------
# Uniform transient windows
# -----------------------------------------------------------------------------

def window(time, values, start, stop):
    """Samples of a uniformly stepped record from start up to, not including, stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise MeasureError("time and values must be equal one-dimensional records")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("record is not uniformly stepped (linearize it first)")
    if start < time[0] - step[0] / 2 or stop > time[-1] + step[0] / 2 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    first = int(round((start - time[0]) / step[0]))
    count = int(round((stop - start) / step[0]))
    if first + count > len(time):
        raise MeasureError("window runs past the end of the record")
    return time[first:first + count], values[first:first + count]


def bin_phasor(time, values, frequency, start, stop):
    """Complex peak amplitude of one component, cosine phase at time zero, by
    a single-bin DFT over a window that holds whole periods of it."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    time, values = window(time, values, start, stop)
    phasor = np.exp(-2j * math.pi * frequency * time)
    return complex(2.0 * np.sum(values * phasor) / len(values))


def tone_phasors(time, values, frequencies, start, stop, lead, drift_limit_deg=DRIFT_LIMIT_DEG):
    """Phasors of every listed component over the window, by single-bin DFT.

    Each component within TONE_SHARE of the strongest is a tone, and is read
    again over the same window moved lead seconds earlier, which the record
    must hold. A tone at its nominal frequency gives the same phasor over
    any window that holds whole periods of every component, while a tone off
    it by df turns by 360 df lead degrees. That turn, scaled to the window's
    own length, must stay within drift_limit_deg. A tone off its frequency
    leaks into the neighbouring bins, which is where intermodulation
    products fall, so such a record is refused rather than read. Weaker
    components (products, feedthrough) are read as they are.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or len(set(frequencies)) != len(frequencies):
        raise MeasureError("list each component once")
    if lead <= 0:
        raise MeasureError("the coherence check needs a positive lead")
    phasors = [bin_phasor(time, values, frequency, start, stop) for frequency in frequencies]
    strongest = max(abs(phasor) for phasor in phasors)
    if strongest <= 0:
        raise MeasureError("no listed component is present in the record")
    for frequency, phasor in zip(frequencies, phasors):
        if abs(phasor) < TONE_SHARE * strongest:
            continue
        earlier = bin_phasor(time, values, frequency, start - lead, stop - lead)
        drift = math.degrees(np.angle(phasor / earlier)) * (stop - start) / lead if abs(earlier) > 0 else math.inf
        if not abs(drift) <= drift_limit_deg:
            raise MeasureError(f"the {frequency:g} Hz tone turns {drift:+.4f} deg across its window "
                               f"(limit {drift_limit_deg:g}), so it is off its nominal frequency")
    return phasors


def tone_phasor(time, values, frequency, start, stop, lead):
    """Phasor of one tone, checked for coherence."""
    return tone_phasors(time, values, [frequency], start, stop, lead)[0]


def tone_amplitude(time, values, frequency, start, stop, lead):
    """Peak amplitude of one tone, checked for coherence."""
    return abs(tone_phasor(time, values, frequency, start, stop, lead))


def mean(time, values, start, stop):
    return float(np.mean(window(time, values, start, stop)[1]))


def supply_power(time, current, volts, start, stop):
    """Average power delivered by a supply whose ngspice branch current is given."""
    power = -volts * mean(time, current, start, stop)
    if power <= 0:
        raise MeasureError(f"supply delivers {power:g} W, so its current sign or node is wrong")
    return power


def period_means(time, values, period, start, stop):
    """Average of each whole period between start and stop, each taken over
    the samples that window() gives for it."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the window")
    window(time, values, start, start + count * period)
    time = np.asarray(time, dtype=float)
    step = (time[-1] - time[0]) / (len(time) - 1)
    edges = start + period * np.arange(count + 1)
    firsts = np.rint((edges[:-1] - time[0]) / step).astype(int)
    counts = np.rint(period / step * np.ones(count)).astype(int)
    if np.any(firsts + counts > len(time)) or np.any(counts < 1):
        raise MeasureError("window runs past the end of the record")
    sums = np.concatenate(([0.0], np.cumsum(np.asarray(values, dtype=float))))
    return (sums[firsts + counts] - sums[firsts]) / counts


def settling_time(time, values, start, final, tolerance):
    """Time from start until values stay within tolerance of final."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the start time")
    outside = np.abs(values[after] - final) > tolerance
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(outside) - 1:
        raise MeasureError("still outside the tolerance at the end of the record")
    return float(time[after][last + 1] - start)


# -----------------------------------------------------------------------------
# Frequency responses
# -----------------------------------------------------------------------------

def _log_interpolate(frequency, quantity, target):
    """Frequency where a monotonic stretch of quantity first falls through target."""
    for index in range(1, len(frequency)):
        if quantity[index - 1] >= target > quantity[index]:
            low, high = math.log(frequency[index - 1]), math.log(frequency[index])
            share = (quantity[index - 1] - target) / (quantity[index - 1] - quantity[index])
            return math.exp(low + share * (high - low)), index
    return None, None


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float).real
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise MeasureError("frequency and response must be equal one-dimensional sweeps")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise and be positive")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response holds a value that is not finite")
    return frequency, response


def value_at(frequency, response, target):
    """Complex response at one frequency, interpolated on a log axis."""
    frequency, response = _check_sweep(frequency, response)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    position = np.interp(math.log(target), np.log(frequency), np.arange(len(frequency)))
    below = int(math.floor(position))
    above = min(below + 1, len(frequency) - 1)
    share = position - below
    magnitude = math.exp((1 - share) * math.log(abs(response[below])) + share * math.log(abs(response[above])))
    phase = np.unwrap(np.angle(response[below:above + 1]))
    angle = phase[0] + share * (phase[-1] - phase[0]) if above > below else phase[0]
    return magnitude * complex(math.cos(angle), math.sin(angle))


def bandwidth(frequency, response):
    """-3 dB frequency against the response at the lowest swept frequency."""
    frequency, response = _check_sweep(frequency, response)
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at the lowest frequency")
    corner, _ = _log_interpolate(frequency, magnitude / magnitude[0], 1 / math.sqrt(2))
    if corner is None:
        raise MeasureError("response never falls 3 dB inside the sweep")
    return corner


# -----------------------------------------------------------------------------
# Loop gain by double injection
# -----------------------------------------------------------------------------

def loop_gain(voltage_run_driver, current_run_probe):
    """Loop gain from a probe Vp (sense minus driver) and Ip (into the driver node).

    voltage_run_driver is v(driver) with Vp = 1 and Ip = 0; current_run_probe is
    i(Vp) with Vp = 0 and Ip = 1.
    """
    v1 = np.asarray(voltage_run_driver)
    i2 = np.asarray(current_run_probe)
    return (i2 - v1) / (1 + v1 - i2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain."""
    frequency, gain = _check_sweep(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError("loop gain starts near 180 degrees, so the feedback sign is positive")
    crossing, index = _log_interpolate(frequency, magnitude, 1.0)
    if crossing is None:
        raise MeasureError("loop gain never reaches unity inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = (math.log(crossing) - math.log(frequency[index - 1])) / \
        (math.log(frequency[index]) - math.log(frequency[index - 1]))
    return 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1]), crossing


# -----------------------------------------------------------------------------
# Noise figure estimate
# -----------------------------------------------------------------------------

def device_totals(densities):
    """Keep one total density per noise source, dropping its named components."""
    names = sorted(densities)
    totals = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        totals[name[len("onoise_"):]] = float(np.real(densities[name]).ravel()[0])
    if not totals:
        raise MeasureError("no per-device noise densities found")
    return totals


def noise_figure_db(totals, is_source, output_weight, is_output_side):
    """DSB noise figure: every contribution, output side weighted, over the source's own."""
    source = sum(value ** 2 for name, value in totals.items() if is_source(name))
    if source <= 0:
        raise MeasureError("no noise from the source resistance")
    total = 0.0
    for name, value in totals.items():
        weight = output_weight if is_output_side(name) and not is_source(name) else 1.0
        total += weight * value ** 2
    return 10 * math.log10(total / source)
