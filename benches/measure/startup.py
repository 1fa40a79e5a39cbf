#!/usr/bin/env python3
# ============================================================================
# startup.py   bias start-up and enable timing figures
# ============================================================================
"""Reads the ramp tables and enable.dat from the startup bench and prints figures.

The supply is ramped twice, fast and slow, and each ramp writes its own table
(startup_fast.dat, startup_slow.dat). settle_us, the later settling of the
two, is printed only when the bias really started after both ramps: the
final current within 20 % of the design value at this corner, the start-up
branch off, and the current steady over the last half microsecond.

A bias that did not start is a result of the circuit, so the script then
says why, leaves settle_us out and exits 0, and the row fails for want of
its figure. A missing or garbled table is no result and exits 1.
"""

import argparse
import os
import sys

import numpy as np

from spectrum import MeasureError, load

RAMPS         = ("fast", "slow")
RAMP_COLUMNS  = ["iref", "istart", "design_current", "ramp_end"]
DESIGN_FLOOR  = 1e-6
SETTLE_BAND   = 0.05
DESIGN_BAND   = 0.20
STARTUP_SHARE = 0.02
FINAL_SPAN    = 0.5e-6
OFF_SHARE     = 0.10


class NotStarted(Exception):
    pass


# ----------------------------------------------------------------------------
# Start-up from one supply ramp
# ----------------------------------------------------------------------------
def startup(table):
    time = table["time"]
    current = table["iref"]
    design = float(table["design_current"][0])
    ramp_end = float(table["ramp_end"][0])
    if design <= 0:
        raise MeasureError("design current is not positive")
    if time[-1] - ramp_end < 2 * FINAL_SPAN:
        raise MeasureError("the run ends too soon after the ramp")

    # The nodeset only suggests the conducting state. A loop with a broken
    # start-up can give the zero-current state at the operating point too,
    # and a final current near zero would then match it.
    if design < DESIGN_FLOOR:
        raise NotStarted(f"design value {design * 1e6:.3g} uA is the loop's zero-current state")

    tail = time >= time[-1] - FINAL_SPAN
    final = float(np.mean(current[tail]))
    if final <= 0:
        raise NotStarted("final current is not positive")
    if np.ptp(current[tail]) > 0.01 * final:
        raise NotStarted("current still moves over the last 0.5 us")
    if abs(final / design - 1) > DESIGN_BAND:
        raise NotStarted(f"final current {final * 1e6:.3g} uA is not within 20 % "
                         f"of the design value {design * 1e6:.3g} uA")
    branch = float(np.mean(np.abs(table["istart"][tail])))
    if branch > STARTUP_SHARE * final:
        raise NotStarted(f"start-up branch still carries {branch * 1e6:.3g} uA")

    outside = np.abs(current - final) > SETTLE_BAND * final
    last = time[outside][-1] if np.any(outside) else time[0]
    return {
        "settle_us": max(0.0, last - ramp_end) * 1e6,
        "final_ua": final * 1e6,
        "design_ua": design * 1e6,
    }


def ramps(directory):
    figures = {}
    failures = []
    settles = []
    for ramp in RAMPS:
        path = os.path.join(directory, f"startup_{ramp}.dat")
        try:
            result = startup(load(path, RAMP_COLUMNS))
        except NotStarted as error:
            failures.append(f"no start after the {ramp} ramp: {error}")
            continue
        except MeasureError as error:
            raise MeasureError(f"{ramp} ramp: {error}")
        settles.append(result["settle_us"])
        figures[f"settle_{ramp}_us"] = result["settle_us"]
        figures[f"final_{ramp}_ua"] = result["final_ua"]
        figures["design_ua"] = result["design_ua"]

    if not failures:
        figures = {"settle_us": max(settles), **figures}
    return figures, failures


# ----------------------------------------------------------------------------
# Transconductor enable
# ----------------------------------------------------------------------------
def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    return [time[i] for i in index]


def gate_times(time, gate, fall, rise):
    before = time < fall
    on_value = float(np.mean(gate[before][-20:]))
    if on_value <= 0:
        raise MeasureError("gate bias is not positive before gm_en falls")

    off = (time > fall) & (time < rise)
    high = time[off][gate[off] > OFF_SHARE * on_value]
    if len(high) and high[-1] >= time[off][-1]:
        raise MeasureError("a gate does not discharge while gm_en is low")
    off_ns = ((high[-1] if len(high) else fall) - fall) * 1e9

    after = time > rise
    final = float(np.mean(gate[after][-20:]))
    if abs(final / on_value - 1) > SETTLE_BAND:
        raise MeasureError("a gate does not return to its bias before gm_en fell")
    outside = time[after][np.abs(gate[after] - final) > SETTLE_BAND * final]
    on_ns = ((outside[-1] if len(outside) else rise) - rise) * 1e9
    return off_ns, on_ns


def enable(table):
    time = table["time"]
    gm_en = table["v(gm_en)"]
    level = 0.5 * float(np.max(gm_en))
    falls = crossings(time, gm_en, level, rising=False)
    rises = crossings(time, gm_en, level, rising=True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise MeasureError("gm_en does not fall once and then rise once")

    # the slower gate of the two sets each figure
    times = [gate_times(time, table[name], falls[0], rises[0])
             for name in ("v(gate_p)", "v(gate_n)")]
    return {"gm_off_ns": max(off for off, _ in times),
            "gm_on_ns": max(on for _, on in times)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, failures = ramps(args.dir)
        gates = load(os.path.join(args.dir, "enable.dat"), ["v(gm_en)", "v(gate_p)", "v(gate_n)"])
        try:
            figures.update(enable(gates))
        except MeasureError as error:
            # the enable run starts from the operating point, which a bias
            # that did not start may leave without current
            if not failures:
                raise
            failures.append(f"enable run not judged: {error}")
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"startup: {failure}")
    if failures:
        print("startup: the bias did not start, so settle_us is not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
