#!/usr/bin/env python3
# ============================================================================
# blocks.py   two-tone IM3 of the single-block benches
# ============================================================================
"""Reads the table of a single-block two-tone bench and prints its IM3."""

import argparse
import os
import sys

from spectrum import F_LO, MeasureError, if_signal, intermodulation, load, tone, trimmed

F_TONE1 = 5.200e9
F_TONE2 = 5.201e9

# bench: table, and the two tones at the output
BENCHES = {
    "gm_stage": ("gm_stage.txt", F_TONE1, F_TONE2),
    "quad":     ("quad.txt", F_TONE1 - F_LO, F_TONE2 - F_LO),
}


def figures(table, first, second):
    column = trimmed(table, [first, second, second - first])
    time, signal = column["time"], if_signal(column)
    wanted = min(tone(time, signal, frequency) for frequency in (first, second))
    return {"im3_dbc": intermodulation(time, signal, first, second), "tone_mv": 1e3 * wanted}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    filename, first, second = BENCHES[args.bench]
    try:
        values = figures(load(os.path.join(args.dir, filename), ["v(if_p)", "v(if_n)"]), first, second)
    except MeasureError as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
