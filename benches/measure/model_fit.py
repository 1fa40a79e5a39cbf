# ============================================================================
# model_fit.py   model parameters from block waveforms
# ============================================================================

import math

import numpy as np

import spectrum
from spectrum import MeasureError

F_LO   = spectrum.F_LO
F_RF   = spectrum.F_RF
F_IF   = spectrum.F_IF
R_LOAD = 1e3

# Order and units of the model's parameter file
PARAMETERS = (
    ("hin",                 "V/V",   "RF input (half EMF) to differential gate voltage, input network run"),
    ("a1",                  "S",     "transconductor, differential, from its small-signal run"),
    ("a3",                  "S/V^2", "transconductor cubic, differential, from its settled two-tones"),
    ("eta",                 "1",     "quad efficiency against ideal commutation, from its small-signal run"),
    ("b3",                  "1/A^2", "quad cubic, referred to its RF input current"),
    ("r_if",                "ohm",   "both loads in series, in parallel with the IF load"),
    ("f_if",                "Hz",    "IF pole, from the quad's response at 100 and 440 MHz"),
    ("drop_if",             "V",     "vdda minus the IF common mode, quad runs"),
    ("f_lo",                "Hz",    "LO frequency"),
    ("leak",                "V",     "LO leakage at the IF without mismatch, V peak"),
    ("leak_phase",          "rad",   "its phase against the LO input"),
    ("leak_mismatch",       "V",     "worst sample's leakage minus the mismatch-free one, V peak"),
    ("leak_mismatch_phase", "rad",   "its phase against the LO input"),
    ("lo_peak",             "V",     "LO input amplitude of the fitting runs"),
    ("k_det",               "1/V",   "detector output over the mean square of the IF"),
    ("det_offset",          "V",     "detector output with no IF"),
    ("tau_det",             "s",     "detector 63 % settling"),
    ("cmp_offset",          "V",     "comparator offset, none at a corner"),
)
NAMES = [name for name, _, _ in PARAMETERS]


# ----------------------------------------------------------------------------
# Stimulus levels
# ----------------------------------------------------------------------------
def emf(power_dbm):
    """Open-circuit differential EMF of a 100 ohm source at this available power."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (power_dbm / 10))


def phasor(time, signal, frequency):
    """Complex peak amplitude of one tone, from a single DFT bin."""
    return 2.0 * complex(np.mean(signal * np.exp(-2j * np.pi * frequency * time)))


def wrapped(angle):
    return math.atan2(math.sin(angle), math.cos(angle))


def positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} is {value:.4g}, not a positive number")
    return value


# ----------------------------------------------------------------------------
# Whole-macro runs
# ----------------------------------------------------------------------------
def conversion_gain(column, emf_volts):
    """IF amplitude at 100 MHz over half the source EMF, in dB."""
    return spectrum.db(spectrum.tone(column["time"], spectrum.if_signal(column), F_IF)
                       / (positive("RF source EMF", emf_volts) / 2))


def leakage_phasor(column):
    """LO leakage at the IF as a phasor against the LO source, a sine from t = 0."""
    time = column["time"]
    lo = phasor(time, np.sin(2 * np.pi * F_LO * time), F_LO)
    leak = phasor(time, spectrum.if_signal(column), F_LO)
    if abs(leak) <= 0:
        raise MeasureError("IF has no LO leakage to fit")
    return leak * abs(lo) / lo


def mismatch_leakage(worst, free):
    """Peak and phase of the worst sample's leakage phasor minus the mismatch-free one."""
    part = complex(worst) - complex(free)
    if not all(math.isfinite(value) for value in (part.real, part.imag)) or abs(part) <= 0:
        raise MeasureError("the worst sample's leakage equals the mismatch-free one")
    return abs(part), math.atan2(part.imag, part.real)


# ----------------------------------------------------------------------------
# IF load and pole
# ----------------------------------------------------------------------------
def parallel(first, second):
    return first * second / (first + second)


def if_resistance(drop, current):
    """r_if: both loads in series, in parallel with the IF load."""
    return parallel(2 * positive("IF drop", drop) / positive("quad current", current), R_LOAD)


def pole_gain(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def if_pole(near, far, ratio):
    """The pole that lowers a response by ratio from IF frequency near to far."""
    if not (math.isfinite(ratio) and 0 < ratio < 1):
        raise MeasureError(f"the IF falls by {ratio:.4g} from {near:.3g} to {far:.3g} Hz, not a pole")
    square = (ratio ** 2 * far ** 2 - near ** 2) / (1 - ratio ** 2)
    if square <= 0:
        raise MeasureError(f"the IF falls by {ratio:.4g} from {near:.3g} to {far:.3g} Hz, more than a pole")
    return math.sqrt(square)


# ----------------------------------------------------------------------------
# Block two-tones
# ----------------------------------------------------------------------------
# The cubic y = k1 x + k3 x^3, driven by two tones of amplitude X, gives
# each tone k1 X + (9/4) k3 X^3 and each product (3/4) |k3| X^3. Products
# are read against the tones, so the ratio q = k3 / k1 follows from IM3
# alone, and k1 from the tone once q is known.
def ratio_from_im3(im3_dbc, amplitude, sign):
    """q = k3 / k1 of a cubic whose two tones of this amplitude give this IM3."""
    ratio = 10 ** (im3_dbc / 20)
    denominator = amplitude ** 2 * (3 / 4 - 9 / 4 * sign * ratio)
    if not (math.isfinite(ratio) and amplitude > 0 and denominator > 0):
        raise MeasureError(f"IM3 of {im3_dbc:.1f} dBc at {amplitude:.4g} is beyond a cubic")
    return sign * ratio / denominator


def linear_term(output, amplitude, ratio):
    """k1 from one tone's output under two tones of this amplitude."""
    return positive("linear term", output / (amplitude * (1 + 9 / 4 * ratio * amplitude ** 2)))


def block_reading(time, drive, response, drive_tones, response_tones, weight=None):
    """Tones, IM3, floor and product phases of one block's settled two-tone.

    drive and response are the block's input and output waveforms, with the
    tones at drive_tones and response_tones (the IF ones are the RF ones
    less the LO). weight(f) is the output's own roll-off, which the reading
    divides out. The floor is the larger bin three spacings outside the
    tones, where only seventh-order products fall, against the tones.
    """
    weight = weight or (lambda frequency: 1.0)
    first, second = response_tones
    spacing = second - first

    def level(frequency):
        return spectrum.tone(time, response, frequency) / weight(abs(frequency))

    inputs = [spectrum.tone(time, drive, frequency) for frequency in drive_tones]
    outputs = [level(frequency) for frequency in response_tones]
    products = [level(first - spacing), level(second + spacing)]
    floors = [level(first - 3 * spacing), level(second + 3 * spacing)]
    if min(inputs + outputs) <= 0:
        raise MeasureError("a block two-tone has a tone of zero")
    tone = float(np.mean(outputs))
    return {
        "drive": float(np.mean(inputs)),
        "tone": tone,
        "im3_dbc": spectrum.db(max(products) / tone),
        "floor_dbc": spectrum.db(max(max(floors), 1e-300) / tone),
        "rotations": im3_rotations(time, response, first, second),
    }


def im3_rotations(time, signal, first, second):
    """Phase of each IM3 product against 2 phi(near tone) - phi(far tone), in degrees.

    A memoryless cubic puts the product exactly at that phase when k3 > 0,
    and half a turn away when k3 < 0.
    """
    spacing = second - first
    tones = [phasor(time, signal, frequency) for frequency in (first, second)]
    products = [phasor(time, signal, frequency) for frequency in (first - spacing, second + spacing)]
    if min(abs(value) for value in tones + products) <= 0:
        raise MeasureError("a tone or an IM3 product is zero")
    expected = [2 * np.angle(tones[0]) - np.angle(tones[1]), 2 * np.angle(tones[1]) - np.angle(tones[0])]
    return [math.degrees(wrapped(np.angle(product) - angle)) for product, angle in zip(products, expected)]


def cubic_sign(rotations):
    """The cubic's sign by the products' vote, the largest distance of any
    product from 0 or 180 degrees, and the number of products that vote
    against the sign."""
    if not rotations or not all(math.isfinite(value) for value in rotations):
        raise MeasureError("no IM3 phase to take the cubic's sign from")
    distances = [math.degrees(abs(wrapped(math.radians(value)))) for value in rotations]
    votes = [1 if distance < 90 else -1 for distance in distances]
    sign = 1 if sum(math.cos(math.radians(value)) for value in rotations) > 0 else -1
    offset = max(min(distance, 180 - distance) for distance in distances)
    return sign, offset, sum(vote != sign for vote in votes)


def block_cubic(low, high):
    """k1, q = k3 / k1 and the checks of a block from its two-tones at two levels.

    The slope is that of IM3 against the drive, 3 for a cubic. q is the
    geometric mean of the two levels' own, with the sign that the products
    vote for. conflicts counts products against that sign, and one more
    when the tone's gain moves with level against it.
    """
    values = [low["drive"], high["drive"], low["tone"], high["tone"], low["im3_dbc"], high["im3_dbc"]]
    if not all(math.isfinite(value) for value in values) or low["drive"] <= 0 or high["drive"] <= low["drive"]:
        raise MeasureError("a block's two-tones are not two rising finite levels")
    sign, offset, conflicts = cubic_sign(low["rotations"] + high["rotations"])
    compressing = high["tone"] / high["drive"] < low["tone"] / low["drive"]
    conflicts += int(compressing != (sign < 0))
    slope = 1 + (high["im3_dbc"] - low["im3_dbc"]) / spectrum.db(high["drive"] / low["drive"])
    ratios = [abs(ratio_from_im3(reading["im3_dbc"], reading["drive"], sign)) for reading in (low, high)]
    ratio = sign * math.sqrt(ratios[0] * ratios[1])
    return {
        "k1": linear_term(low["tone"], low["drive"], ratio),
        "ratio": ratio,
        "slope": slope,
        "phase_deg": offset,
        "conflicts": conflicts,
        "floor_margin_db": min(reading["im3_dbc"] - reading["floor_dbc"] for reading in (low, high)),
    }


def cubic_im3(k1, k3, amplitude):
    """IM3 in dBc of a cubic for two tones of this amplitude each."""
    return spectrum.db(3 / 4 * abs(k3) * amplitude ** 2 / abs(k1 + 9 / 4 * k3 * amplitude ** 2))


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
def detector_law(mean_squares, outputs):
    """k_det and det_offset by least squares, and the rms residual."""
    square = np.asarray(mean_squares, dtype=float)
    output = np.asarray(outputs, dtype=float)
    if square.size < 2 or square.size != output.size or np.unique(square).size < 2:
        raise MeasureError("the detector law needs two or more distinct IF levels")
    terms = np.column_stack([square, np.ones_like(square)])
    (slope, offset), *_ = np.linalg.lstsq(terms, output, rcond=None)
    residual = float(np.sqrt(np.mean((terms @ [slope, offset] - output) ** 2)))
    return positive("k_det", float(slope)), float(offset), residual


def smoothed(time, signal, span):
    """Moving average over span, which cancels ripple of that period, at its centre times."""
    points = int(round(span / float(np.mean(np.diff(time)))))
    if points < 2 or points >= len(signal):
        raise MeasureError("averaging span does not fit the table")
    average = np.convolve(signal, np.ones(points) / points, mode="valid")
    centre = (time[:len(average)] + time[points - 1:]) / 2
    return centre, average


def settling(time, signal, step, initial, final, span=5e-9):
    """Time from step until the smoothed signal covers 63.2 % of initial to final."""
    if final == initial:
        raise MeasureError("the detector does not move at the step")
    centre, average = smoothed(time, signal, span)
    target = initial + (1 - math.exp(-1)) * (final - initial)
    reached = (average - target) * (final - initial) >= 0
    hits = np.nonzero(reached & (centre >= step))[0]
    if hits.size == 0:
        raise MeasureError("the detector never reaches 63 % of its step")
    index = hits[0]
    if index == 0 or centre[index - 1] < step:
        return positive("tau_det", float(centre[index] - step))
    share = (target - average[index - 1]) / (average[index] - average[index - 1])
    crossing = centre[index - 1] + share * (centre[index] - centre[index - 1])
    return positive("tau_det", float(crossing - step))


def window_mean(time, signal, start, stop):
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(signal[inside]))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_parameters(path, values, header=()):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise MeasureError(f"parameters missing: {missing}, unknown: {unknown}")
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name, unit, about in PARAMETERS:
            value = float(values[name])
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            handle.write(f"{name:<20s} {value:.10g}   # {unit}, {about}\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: not one name and one value: {line.strip()}")
            name, value = fields
            if name not in NAMES:
                raise MeasureError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {value}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values
