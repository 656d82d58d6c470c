# =============================================================================
# model_fit.py            Parameters of the real-number model from block records
# =============================================================================
# Pure functions on phasors and sweeps, so that each can be tested on
# synthetic records. blovey.model_bench feeds them the block simulations.

import math

import numpy as np

from blovey import measure
from blovey.measure import MeasureError

# IF tones of the two-tone runs and their third-order products
TONES = (25e6, 31.25e6)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])

# parameters that the model reads, in the order the file lists them
PARAMETERS = ("zin_re_ohm", "zin_im_ohm", "gc_s", "g3_s_per_v2", "r1_ohm", "fp_hz")


# -----------------------------------------------------------------------------
# Memoryless cubic y = a x + c x^3 from one two-tone record
# -----------------------------------------------------------------------------

def two_tone_phasors(time, values, start, stop, lead):
    """Phasors of both tones and both third-order products of a record, with
    both tones held to their nominal frequencies."""
    phasors = measure.tone_phasors(time, values, TONES + PRODUCTS, start, stop, lead)
    return phasors[:2], phasors[2:]


def cubic(inputs, outputs, products):
    """Linear gain a and cubic c of y = a x + c x^3 from two-tone phasors.

    inputs are the phasors of x at the two tones, outputs those of y, and
    products those of y at 2 f1 - f2 and 2 f2 - f1. For x = X1 + X2 (each a
    cosine of its phasor), y holds (3/4) c X1^2 conj(X2) at 2 f1 - f2 and
    a X1 + c (3/4 |X1|^2 + 3/2 |X2|^2) X1 at f1. x may be read at RF and y
    at IF, because the LO phase that conversion adds turns a and c alike.
    Returns (a, c, quadrature_deg): a positive, c signed and sized by the
    worse product, and how far c's phase stands from a's (0 or 180 for a
    memoryless stage).
    """
    x1, x2 = (complex(value) for value in inputs)
    y1, y2 = (complex(value) for value in outputs)
    low, high = (complex(value) for value in products)
    if min(abs(x1), abs(x2)) <= 1e-3 * max(abs(x1), abs(x2)) or min(abs(y1), abs(y2)) <= 0:
        raise MeasureError("a tone is missing from the two-tone record")

    # a product 160 dB under the tones is arithmetic noise, not a measurement
    if min(abs(low), abs(high)) < 1e-8 * max(abs(y1), abs(y2)):
        raise MeasureError("a third-order product is not resolved in the two-tone record")

    # A memoryless cubic gives two equal products, while the running mixer's
    # can stand several dB apart. The returned c takes the size of the worse
    # product, so that the model's intercept is the one every IIP3 row reads,
    # with the sign of the products' mean in-phase part. The complex mean
    # still serves for the compression of the tones.
    each = ((4 / 3) * low / (x1 ** 2 * x2.conjugate()), (4 / 3) * high / (x2 ** 2 * x1.conjugate()))
    c = (each[0] + each[1]) / 2
    a = ((y1 / x1 - c * (0.75 * abs(x1) ** 2 + 1.5 * abs(x2) ** 2))
         + (y2 / x2 - c * (0.75 * abs(x2) ** 2 + 1.5 * abs(x1) ** 2))) / 2
    if abs(a) <= 0:
        raise MeasureError("the linear gain of the two-tone record is zero")
    relative = c / a
    angle = abs(math.degrees(math.atan2(relative.imag, relative.real)))
    sign = 1.0 if relative.real >= 0 else -1.0
    size = max(abs(each[0]), abs(each[1]))
    return abs(a), sign * size, min(angle, 180 - angle)


# -----------------------------------------------------------------------------
# Single IF pole from an ac sweep
# -----------------------------------------------------------------------------

def single_pole(frequency, response, at):
    """Magnitude at frequency at, referred to DC by one pole, and that pole.

    The pole is the -3 dB frequency against the lowest swept point. The
    magnitude at at is divided by the pole's own roll-off there, so that
    r1 / sqrt(1 + (f / fp)^2) gives it back.
    """
    pole = measure.bandwidth(frequency, response)
    magnitude = abs(measure.value_at(frequency, response, at))
    return magnitude * math.sqrt(1 + (at / pole) ** 2), pole


# -----------------------------------------------------------------------------
# Intercept, parameter file
# -----------------------------------------------------------------------------

def available_dbm(emf_amplitude, source_ohms=100.0):
    """Available power of one tone of peak EMF amplitude from a source."""
    if emf_amplitude <= 0:
        raise MeasureError("tone amplitude must be positive")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * source_ohms) / 1e-3)


def intercepts_dbm(tone_dbm, fundamentals, products):
    """Input intercept from each third-order product, each against the mean of
    both fundamentals."""
    fundamental = float(np.mean(np.abs(fundamentals)))
    if fundamental <= 0:
        raise MeasureError("a tone is missing")
    intercepts = []
    for product in products:
        size = abs(product)
        if size <= 0:
            raise MeasureError("a third-order product is missing")
        if size < 1e-8 * fundamental:
            raise MeasureError("a third-order product is not resolved in the record")
        intercepts.append(tone_dbm + 10 * math.log10(fundamental / size))
    return tuple(intercepts)


def two_tone_figures(emf, port, output, products, source_ohms=100.0):
    """Figures of one two-tone record from the phasors of its source EMF and
    port tones, its output tones and its output products (2 f1 - f2 first).
    iip3_dbm is that of the worse product."""
    tone_dbm = available_dbm(float(np.mean(np.abs(emf))), source_ohms)
    port_size = float(np.mean(np.abs(port)))
    output_size = float(np.mean(np.abs(output)))
    if port_size <= 0 or output_size <= 0:
        raise MeasureError("a tone is missing")
    lower, upper = intercepts_dbm(tone_dbm, output, products)
    return {"tone_dbm": tone_dbm,
            "cg_db": 20 * math.log10(output_size / port_size),
            "iip3_dbm": min(lower, upper),
            "iip3_lower_dbm": lower,
            "iip3_upper_dbm": upper,
            "im3_lower_dbc": 20 * math.log10(abs(products[0]) / output_size),
            "im3_upper_dbc": 20 * math.log10(abs(products[1]) / output_size)}


def write_parameters(path, values):
    """Parameter file of the model: one 'name value' pair a line."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: not a 'name value' line")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[1]} is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    return values
