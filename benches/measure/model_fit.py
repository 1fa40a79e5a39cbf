# ============================================================================
# model_fit.py   model parameters from transistor waveforms
# ============================================================================

import math
import re

import numpy as np

import core_netlist
import spectrum
from core_netlist import CMIM_AREA, CMIM_EDGE, CORE
from spectrum import MeasureError

F_LO   = spectrum.F_LO
F_RF   = spectrum.F_RF
F_IF   = spectrum.F_IF
R_LOAD = 1e3
C_LOAD = 0.5e-12

# cap_cmim is 10 % lower at bcs and 10 % higher at wcs
CMIM_CORNER = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}

# Order and units of the model's parameter file
PARAMETERS = (
    ("hin",                 "V/V",   "RF source (half EMF) to gate-source, -40 dBm run"),
    ("a1",                  "S",     "linear term of each input device"),
    ("a2",                  "S/V",   "second-order term, not observable"),
    ("a3",                  "S/V^2", "third-order term, from the settled 20 MHz two-tone at two levels"),
    ("r_if",                "ohm",   "2 RL in parallel with the IF load"),
    ("f_if",                "Hz",    "IF pole of r_if and the IF shunt capacitance"),
    ("drop_if",             "V",     "vdda minus the IF common mode, RF absent"),
    ("f_lo",                "Hz",    "LO frequency"),
    ("leak",                "V",     "LO leakage at the IF without mismatch, V peak, RF absent"),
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
# Single-tone runs
# ----------------------------------------------------------------------------
def source_amplitude(column):
    """Peak RF voltage at the model's input, half the source EMF."""
    return positive("RF source EMF", float(np.mean(column["v(emf_ref)"]))) / 2


def gate_gain(column):
    """hin: differential gate-source amplitude at the RF over half the EMF."""
    gate = (column["v(xdut.xanalog.rf_gp)"] - column["v(xdut.xanalog.src_p)"]
            - column["v(xdut.xanalog.rf_gn)"] + column["v(xdut.xanalog.src_n)"])
    return positive("hin", spectrum.tone(column["time"], gate, F_RF) / source_amplitude(column))


def if_amplitude(column, frequency=F_IF):
    return spectrum.tone(column["time"], spectrum.if_signal(column), frequency)


def conversion_gain(column):
    """IF amplitude over half the source EMF, in dB."""
    return spectrum.db(if_amplitude(column) / source_amplitude(column))


def core_current(column):
    """DC current of one input device, from its coil's drop."""
    coil = positive("coil resistance", float(np.mean(column["v(coil_ohm)"])))
    source = (column["v(xdut.xanalog.src_p)"] + column["v(xdut.xanalog.src_n)"]) / 2
    return positive("core current", float(np.mean(source)) / coil)


def if_drop(column):
    """vdda minus the IF common mode."""
    common = (column["v(if_p)"] + column["v(if_n)"]) / 2
    return positive("IF drop", float(np.mean(column["v(vdda)"] - common)))


def leakage_phasor(column):
    """LO leakage at the IF as a phasor against the LO source's phase, and the LO input peak."""
    time = column["time"]
    lo = phasor(time, column["v(lo_src_p)"] - column["v(lo_src_n)"], F_LO)
    leak = phasor(time, spectrum.if_signal(column), F_LO)
    if abs(lo) <= 0:
        raise MeasureError("LO source has no tone at the LO frequency")
    if abs(leak) <= 0:
        raise MeasureError("IF has no LO leakage to fit")
    return leak * abs(lo) / lo, abs(lo) / 2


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
    return parallel(2 * positive("IF drop", drop) / positive("core current", current), R_LOAD)


def pole_gain(frequency, pole):
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def if_shunt_capacitance(netlist):
    """cap_cmim between if_p and if_n inside the core, from its w, l and m."""
    total, found = 0.0, 0
    for _, words in core_netlist.core_cmims(netlist.splitlines()):
        if core_netlist.nets(words) != {"if_p", "if_n"}:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"IF shunt cap has no w and l: {' '.join(words)}")
        width, length = spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6
        count = spice_number(sizes.get("m", "1"))
        total += count * (CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length))
        found += 1
    if not found:
        raise MeasureError(f"{CORE} holds no cap_cmim between if_p and if_n")
    return total


def cap_corner(header):
    """Scale of cap_cmim at the corner that the header's cornerCAP.lib call names."""
    found = re.findall(r"^\s*\.lib\s+\S*cornerCAP\.lib\s+(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1 or found[0].lower() not in CMIM_CORNER:
        raise MeasureError(f"header names no single known cap_cmim corner: {found}")
    return CMIM_CORNER[found[0].lower()]


def if_pole(resistance, shunt):
    """f_if: r_if against the core's IF shunt cap and the IF load's capacitor."""
    return 1 / (2 * math.pi * resistance * (shunt + C_LOAD))


# ----------------------------------------------------------------------------
# Transconductor polynomial
# ----------------------------------------------------------------------------
def if_current(amplitude, resistance, pole):
    """Differential fundamental current (i_p - i_n) behind an IF amplitude.

    The quad passes 2/pi of it to 100 MHz, and each load carries one side's
    current, so the IF is r_if/2 times it, through the pole.
    """
    return amplitude / ((2 / math.pi) * (resistance / 2) * pole_gain(F_IF, pole))


def polynomial(gate_amplitudes, currents):
    """a1 and a3 from the fundamental a1 X + (3/16) a3 X^3 at two or more levels."""
    gate = np.asarray(gate_amplitudes, dtype=float)
    current = np.asarray(currents, dtype=float)
    if gate.size < 2 or gate.size != current.size:
        raise MeasureError("the polynomial needs two or more levels, each with its current")
    if np.unique(gate).size != gate.size or np.any(gate <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("the polynomial's levels are not distinct positive amplitudes")
    terms = np.column_stack([gate, 3 / 16 * gate ** 3])
    (a1, a3), *_ = np.linalg.lstsq(terms, current, rcond=None)
    return positive("a1", float(a1)), float(a3)


def cubic_from_two_tone(gate_low, current_low, gate_tone, im3_dbc, compressive):
    """a1 and a3 from the small-signal level and a two-tone's IM3.

    The two-tone fixes |a3| / a1 through (3/16) |a3| X^2 / a1 at the gate
    amplitude X of one tone, compression fixes the sign, and the low level
    then fixes a1 through its fundamental a1 X + (3/16) a3 X^3.
    """
    values = (gate_low, current_low, gate_tone)
    if not all(np.isfinite(value) and value > 0 for value in values) or not np.isfinite(im3_dbc):
        raise MeasureError("the cubic needs positive amplitudes and a finite IM3")
    ratio = 16 * 10 ** (im3_dbc / 20) / (3 * gate_tone ** 2) * (-1 if compressive else 1)
    a1 = current_low / (gate_low * (1 + 3 / 16 * ratio * gate_low ** 2))
    return positive("a1", float(a1)), float(ratio * a1)


def cubic_im3(a1, a3, gate_amplitude):
    """IM3 in dBc of the cubic for two tones of this gate amplitude each."""
    return spectrum.db(3 / 16 * abs(a3) * gate_amplitude ** 2 / a1)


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
# Two tones
# ----------------------------------------------------------------------------
def two_tone(time, signal, first, second, power_dbm):
    """IM3 (dBc, larger product against the weaker tone) and IIP3 by the 3:1 rule."""
    im3 = spectrum.intermodulation(time, signal, first, second)
    return im3, power_dbm - im3 / 2


def im3_rotations(time, signal, first, second):
    """Phase of each IM3 product against 2 phi(near tone) - phi(far tone), in degrees.

    A memoryless cubic puts the product exactly at that phase when a3 > 0,
    and half a turn away when a3 < 0. The commutation by the LO and the IF
    pole keep the relation within a few degrees.
    """
    spacing = second - first
    tones = [phasor(time, signal, frequency) for frequency in (first, second)]
    products = [phasor(time, signal, frequency) for frequency in (first - spacing, second + spacing)]
    if min(abs(value) for value in tones + products) <= 0:
        raise MeasureError("a tone or an IM3 product is zero")
    expected = [2 * np.angle(tones[0]) - np.angle(tones[1]), 2 * np.angle(tones[1]) - np.angle(tones[0])]
    return [math.degrees(wrapped(np.angle(product) - angle)) for product, angle in zip(products, expected)]


def cubic_sign(rotations, margin_deg):
    """+1 for an expanding cubic, -1 for a compressing one, from every product's rotation.

    Each rotation must lie within 90 - margin_deg of 0 (expanding) or of
    180 degrees (compressing), and all must agree.
    """
    if not rotations or not all(math.isfinite(value) for value in rotations):
        raise MeasureError("no IM3 phase to take the cubic's sign from")
    signs = set()
    for rotation in rotations:
        distance = abs(wrapped(math.radians(rotation)))
        if distance <= math.radians(90 - margin_deg):
            signs.add(1)
        elif distance >= math.radians(90 + margin_deg):
            signs.add(-1)
        else:
            raise MeasureError(f"IM3 product at {rotation:.0f} degrees gives the cubic no clear sign")
    if len(signs) != 1:
        raise MeasureError(f"IM3 products disagree on the cubic's sign: {[round(r) for r in rotations]}")
    return signs.pop()


# Largest of these bins against the tone, in dBc, from a run without the product
floor_dbc = spectrum.floor_dbc


def floor_at(level_dbm, floor_reference_dbc, reference_dbm):
    """A single tone's floor carried to another level.

    Settling drift is a fixed share of the tone, and the simulator's own
    error a fixed voltage, which rises in dBc as the tone falls. Below the
    reference level the floor is therefore raised dB for dB, and above it
    kept.
    """
    return floor_reference_dbc + max(0.0, reference_dbm - level_dbm)


def settled_iip3(levels_dbm, im3_dbc, floors_dbc, limit_dbm, tolerance, margin_db=10.0):
    """IIP3 from IM3 at two levels, and the slope of IM3 between them.

    Every floor must lie margin_db under the product that an IIP3 at the
    limit would give at its level, every product margin_db over its floor,
    and the slope of IM3 against the input within tolerance of 3. The IIP3
    is the mean of the two levels' own.
    """
    values = list(levels_dbm) + list(im3_dbc) + list(floors_dbc)
    if len(levels_dbm) != 2 or len(im3_dbc) != 2 or len(floors_dbc) != 2:
        raise MeasureError("the settled two-tone needs two levels, each with its IM3 and floor")
    if not all(math.isfinite(value) for value in values) or levels_dbm[0] == levels_dbm[1]:
        raise MeasureError("the two-tone levels are not two distinct finite readings")
    for level, im3, floor in zip(levels_dbm, im3_dbc, floors_dbc):
        at_limit = 2 * (level - limit_dbm)
        if floor > at_limit - margin_db:
            raise MeasureError(f"floor of {floor:.1f} dBc at {level:g} dBm is not {margin_db:g} dB under "
                               f"the {at_limit:.1f} dBc of an IIP3 at {limit_dbm:g} dBm")
        if im3 < floor + margin_db:
            raise MeasureError(f"IM3 of {im3:.1f} dBc at {level:g} dBm is not {margin_db:g} dB over "
                               f"its floor of {floor:.1f} dBc")
    slope = 1 + (im3_dbc[1] - im3_dbc[0]) / (levels_dbm[1] - levels_dbm[0])
    if abs(slope - 3) > tolerance:
        raise MeasureError(f"IM3 rises {slope:.2f} dB per dB of input, not 3 within {tolerance:g}")
    iip3 = float(np.mean([level - im3 / 2 for level, im3 in zip(levels_dbm, im3_dbc)]))
    return iip3, slope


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
            # Even order cancels in the differential IF, which is all the
            # fitting runs observe, so a2 cannot be fitted and is written 0.
            if name == "a2" and value != 0:
                raise MeasureError("a2 is not observable in the differential IF and must be 0")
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
