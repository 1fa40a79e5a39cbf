#!/usr/bin/env python3
# ============================================================================
# spectrum.py   tone amplitudes and receive figures from bench waveforms
# ============================================================================
"""Reads the wrdata tables a receive bench writes and prints its figures.

The bench writes tables with a header (wr_vecnames, wr_singlescale) on a
uniform time grid (linearize). Every tone is taken by a single-bin DFT over
the whole table, which must span whole periods of every tone it asks for.
A product read from a bin is printed with a floor, from the same bins of a
run without the product or from empty bins beside it, and the measurement
fails where that floor is not well below the product at the row's limit.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------
def load(path, required):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().lower().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: table[:, index] for index, name in enumerate(header)}


def window(time, frequencies):
    """Drop the closing sample so the span is whole periods of every tone."""
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasureError("time grid is not uniform; linearize before wrdata")
    span = time[-1] - time[0]
    for frequency in frequencies:
        periods = span * frequency
        if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
            raise MeasureError(f"span {span:.4g} s is not whole periods of {frequency:.6g} Hz")
    return slice(0, len(time) - 1)


def tone(time, signal, frequency):
    """Peak amplitude of one tone, from a single DFT bin."""
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2.0 * abs(np.mean(signal * phase))


def db(ratio):
    if ratio <= 0:
        raise MeasureError("a tone amplitude is zero")
    return 20.0 * math.log10(ratio)


def bin_width(time):
    """Spacing of the DFT bins of a window of whole steps."""
    return 1.0 / (len(time) * (time[1] - time[0]))


# ----------------------------------------------------------------------------
# Floors
# ----------------------------------------------------------------------------
# The floor must lie this far below the product's level at the row's limit
FLOOR_MARGIN_DB = 10.0

FEEDTHROUGH_LIMIT_DBC = -20.0
RIPPLE_LIMIT_DBC      = -30.0
IIP3_LIMIT_DBM        = -3.0


def floor_dbc(time, signal, reference, frequencies):
    """Largest of the bins at these frequencies against the reference tone."""
    wanted = tone(time, signal, reference)
    return db(max(tone(time, signal, frequency) for frequency in frequencies) / wanted)


def im3_at_limit(prf):
    """IM3 in dBc at this power per tone when IIP3 sits at the row's limit."""
    return 2.0 * (prf - IIP3_LIMIT_DBM)


def held_floor(name, floor, product_at_limit):
    if floor > product_at_limit - FLOOR_MARGIN_DB:
        raise MeasureError(f"{name}: floor {floor:.1f} dBc is not {FLOOR_MARGIN_DB:g} dB below "
                           f"{product_at_limit:.1f} dBc, the product at the row's limit")
    return floor


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
F_IF = 100e6
F_RF = 5.2e9
F_LO = 5.1e9


def trimmed(table, frequencies):
    keep = window(table["time"], frequencies)
    return {name: values[keep] for name, values in table.items()}


def if_signal(column):
    return column["v(if_p)"] - column["v(if_n)"]


def conversion(table):
    column = trimmed(table, [F_IF, F_RF, F_LO])
    time = column["time"]
    emf = float(np.mean(column["v(emf_ref)"]))
    if emf <= 0:
        raise MeasureError("RF source EMF reference is not positive")
    if_amp = tone(time, if_signal(column), F_IF)
    rf_amp = tone(time, column["v(rf_p)"] - column["v(rf_n)"], F_RF)
    power = -(np.mean(column["v(vdda)"] * column["i(vdda)"])
              + np.mean(column["v(vddd)"] * column["i(vddd)"]))
    coil = float(np.mean(column["v(coil_ohm)"]))
    return {
        "cg_db": db(if_amp / (emf / 2)),
        "cg_pin_db": db(if_amp / rf_amp),
        "if_mv": 1e3 * if_amp,
        "supply_mw": 1e3 * power,
        "im1_ma": 1e3 * float(np.mean(column["v(xdut.xanalog.src_p)"])) / coil,
        "im2_ma": 1e3 * float(np.mean(column["v(xdut.xanalog.src_n)"])) / coil,
        "if_cm_v": float(np.mean(column["v(if_p)"] + column["v(if_n)"])) / 2,
    }


def feedthrough(table):
    column = trimmed(table, [F_IF, F_LO])
    time, signal = column["time"], if_signal(column)
    # The LO cannot be switched off, so the floor comes from the bins on
    # either side of it, where no tone of the run falls.
    spacing = bin_width(time)
    floor = floor_dbc(time, signal, F_IF, [F_LO - spacing, F_LO + spacing])
    return {"lo_ft_dbc": db(tone(time, signal, F_LO) / tone(time, signal, F_IF)),
            "lo_ft_floor_dbc": held_floor("feedthrough", floor, FEEDTHROUGH_LIMIT_DBC)}


F_RIPPLE = 20e6

# Every product of the LO, RF and ripple falls on a multiple of 20 MHz, so
# the 10 MHz bins between them carry only the floor.
RIPPLE_FLOOR_BINS = (70e6, 90e6, 110e6, 130e6)


def ripple(table):
    column = trimmed(table, [F_IF, F_RIPPLE, F_LO, F_RIPPLE / 2])
    time, signal = column["time"], if_signal(column)
    wanted = tone(time, signal, F_IF)
    lower = tone(time, signal, F_IF - F_RIPPLE)
    upper = tone(time, signal, F_IF + F_RIPPLE)
    floor = floor_dbc(time, signal, F_IF, RIPPLE_FLOOR_BINS)
    return {"sideband_dbc": db(max(lower, upper) / wanted),
            "sideband_low_dbc": db(lower / wanted),
            "sideband_high_dbc": db(upper / wanted),
            "sideband_floor_dbc": held_floor("ripple", floor, RIPPLE_LIMIT_DBC)}


def weaker_tone(time, signal, first, second):
    """Peak amplitude of the weaker of two tones."""
    return min(tone(time, signal, frequency) for frequency in (first, second))


def intermodulation(time, signal, first, second):
    """IM3 of two IF tones, the larger product against the weaker tone, in dBc."""
    spacing = second - first
    products = [tone(time, signal, frequency) for frequency in (first - spacing, second + spacing)]
    return db(max(products) / weaker_tone(time, signal, first, second))


def two_tone(first, second):
    """IM3 and the weaker tone of a single-block two-tone bench."""
    def measure(table):
        column = trimmed(table, [first, second, second - first])
        time, signal = column["time"], if_signal(column)
        return {"im3_dbc": intermodulation(time, signal, first, second),
                "tone_mv": 1e3 * weaker_tone(time, signal, first, second)}
    return measure


F_TONE2 = 5.201e9

BENCHES = {
    "conversion": (["conversion.txt"], conversion,
                   ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(emf_ref)", "v(coil_ohm)",
                    "v(vdda)", "v(vddd)", "i(vdda)", "i(vddd)",
                    "v(xdut.xanalog.src_p)", "v(xdut.xanalog.src_n)"]),
    "feedthrough": (["feedthrough.txt"], feedthrough, ["v(if_p)", "v(if_n)"]),
    "ripple": (["ripple.txt"], ripple, ["v(if_p)", "v(if_n)"]),
    "gm_stage": (["gm_stage.txt"], two_tone(F_RF, F_TONE2), ["v(if_p)", "v(if_n)"]),
    "quad": (["quad.txt"], two_tone(F_RF - F_LO, F_TONE2 - F_LO), ["v(if_p)", "v(if_n)"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    filenames, measure, required = BENCHES[args.bench]
    try:
        tables = [load(os.path.join(args.dir, filename), [name.lower() for name in required])
                  for filename in filenames]
        figures = measure(*tables)
    except MeasureError as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
