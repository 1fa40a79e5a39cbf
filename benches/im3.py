#!/usr/bin/env python3
# ============================================================================
# im3.py   two-tone IM3, IIP3 and OIP3 with Cp and without
# ============================================================================
"""Runs the two-tone receive deck on the netlist as built and on a copy
without Cp, and prints IM3, IIP3, OIP3 and gain of each, with the floor of
the IM3 bins from a single-tone run.

SIGNOFF_PRF sets the power per tone (dBm, default -30). SIGNOFF_CP_PF, when
set, resizes both Cp capacitors to that value in pF (0 removes them) and
runs that netlist alone, for the Cp sweep. SIGNOFF_TONES=spec runs the
specification's tones, 5.200 and 5.201 GHz over 1 us, in place of the
settled tones at 5.200 and 5.220 GHz over 50 ns.
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import core_netlist  # noqa: E402
import decks  # noqa: E402
import spectrum  # noqa: E402
from core_netlist import CMIM_AREA, CMIM_EDGE, CORE  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PRF     = -30
F_TONE1 = 5.200e9
R_LOAD  = 1e3
CP_NETS = ({"rf_gp", "src_p"}, {"rf_gn", "src_n"})
NO_TONE = -300

# Second tone, lead-in and window in seconds. Both open at 100 ns, past the
# IF drift after the sources start, and each window is one period of its
# tone spacing.
TONES = {
    "settled": (5.220e9, 100e-9, 50e-9),
    "spec":    (5.201e9, 100e-9, 1000e-9),
}

BODY = """
.param prf    = {prf}
.param prf2   = {prf2}
.param frf2   = {frf2:.6g}
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
{receive}
.control
save v(if_p) v(if_n)
tran 5p {stop:.6g} {lead:.6g} 5p
rusage time
linearize
set wr_vecnames
set wr_singlescale
wrdata {table} v(if_p) v(if_n)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------
def cp_lines(netlist):
    """Indices of the cap_cmim lines in the core that join a gate to its source."""
    lines = netlist.splitlines()
    found = {side: [index for index, words in core_netlist.core_cmims(lines)
                    if core_netlist.nets(words) == wanted]
             for side, wanted in enumerate(CP_NETS)}
    if not found[0] or not found[1] or len(found[0]) != len(found[1]):
        raise MeasureError(f"{CORE} holds {len(found[0])} and {len(found[1])} Cp capacitors "
                           "from gate to source, not one set on each side")
    return lines, found[0] + found[1]


def without_cp(netlist):
    """The cell netlist with Cp taken out of the core."""
    lines, indices = cp_lines(netlist)
    return "\n".join(line for index, line in enumerate(lines) if index not in indices) + "\n"


def side_um(farads):
    """Side of a square cap_cmim of this capacitance."""
    edge, area = 4 * CMIM_EDGE, CMIM_AREA
    return (-edge + math.sqrt(edge * edge + 4 * area * farads)) / (2 * area)


def resized_cp(netlist, picofarads):
    """The cell netlist with each Cp set to this capacitance, split over its pieces."""
    if picofarads <= 0:
        return without_cp(netlist)
    lines, indices = cp_lines(netlist)
    pieces = len(indices) // 2
    side = side_um(picofarads * 1e-12 / pieces)
    for index in indices:
        line = re.sub(r"\bw\s*=\s*\S+", f"w={side:.3f}u", lines[index], flags=re.IGNORECASE)
        line = re.sub(r"\bl\s*=\s*\S+", f"l={side:.3f}u", line, flags=re.IGNORECASE)
        if line == lines[index] or not re.search(r"\bw=", line) or not re.search(r"\bl=", line):
            raise MeasureError(f"Cp line has no w and l: {lines[index].strip()}")
        lines[index] = line
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def emf(prf):
    """Open-circuit differential EMF of a 100 ohm source at this available power."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (prf / 10))


def intermediate(tone2):
    """The two IF tones of this second RF tone."""
    return F_TONE1 - spectrum.F_LO, tone2 - spectrum.F_LO


def figures(time, signal, prf, tone2):
    """IM3 against the weaker tone, IIP3 and OIP3 by the 3:1 rule, and gain."""
    first, second = intermediate(tone2)
    im3 = spectrum.intermodulation(time, signal, first, second)
    wanted = spectrum.weaker_tone(time, signal, first, second)
    tone_dbm = 10 * math.log10(wanted ** 2 / (2 * R_LOAD) / 1e-3)
    return {
        "im3_dbc": im3,
        "iip3_dbm": prf - im3 / 2,
        "oip3_dbm": tone_dbm - im3 / 2,
        "cg_db": spectrum.db(wanted / (emf(prf) / 2)),
        "if_mv": 1e3 * wanted,
    }


def window(path, tone2):
    first, second = intermediate(tone2)
    table = spectrum.load(path, ["v(if_p)", "v(if_n)"])
    column = spectrum.trimmed(table, [first, second, second - first, spectrum.F_LO])
    return column["time"], spectrum.if_signal(column)


def measure(path, prf, tone2):
    return figures(*window(path, tone2), prf, tone2)


def floor(path, prf, tone2):
    """The IM3 bins of a single-tone run, against its tone, held under the limit."""
    time, signal = window(path, tone2)
    first, second = intermediate(tone2)
    spacing = second - first
    level = spectrum.floor_dbc(time, signal, first, [first - spacing, second + spacing])
    return {"im3_dbc": spectrum.held_floor("im3", level, spectrum.im3_at_limit(prf))}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def deck_text(name, header, netlist, receive, prf, prf2, tones):
    tone2, lead, span = tones
    text = f"im3 {name}: tones at {prf:g} and {prf2:g} dBm, {F_TONE1 / 1e9:.3f} and {tone2 / 1e9:.3f} GHz\n"
    text += f".include {header}\n.include {netlist}\n"
    return text + BODY.format(prf=prf, prf2=prf2, frf2=tone2, stop=lead + span, lead=lead,
                              receive=receive, table=f"{name}.txt")


def start(folder, name, header, cells, receive, prf, prf2, tones):
    netlist = os.path.join(folder, f"{name}_cells.spice")
    with open(netlist, "w") as handle:
        handle.write(cells)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(name, header, netlist, receive, prf, prf2, tones))
    log = os.path.join(folder, f"{name}.log")
    return subprocess.Popen(["ngspice", "-b", deck, "-o", log], cwd=folder), log


def finish(folder, name, process, log, prf, tone2, reading):
    if decks.ngspice_failed(process.wait(), log):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return reading(os.path.join(folder, f"{name}.txt"), prf, tone2)


def setting(name, default):
    text = os.environ.get(name)
    if text is None or text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text}")


def tone_setting():
    name = os.environ.get("SIGNOFF_TONES") or "settled"
    if name not in TONES:
        raise MeasureError(f"SIGNOFF_TONES is {name}, not one of {', '.join(TONES)}")
    return TONES[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"environment lacks {', '.join(missing)}")
        prf = setting("SIGNOFF_PRF", PRF)
        sweep = setting("SIGNOFF_CP_PF", None)
        tones = tone_setting()
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(decks.spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))
        receive = decks.expand("benches/receive.spice", ROOT, folder)

        if sweep is None:
            netlists = {"cp": cells, "nocp": without_cp(cells)}
        else:
            netlists = {"cp": resized_cp(cells, sweep)}
        netlists["floor"] = netlists["cp"]
        runs = {label: start(folder, f"im3_{label}", header, text, receive, prf,
                             NO_TONE if label == "floor" else prf, tones)
                for label, text in netlists.items()}
        results = {label: finish(folder, f"im3_{label}", process, log, prf, tones[0],
                                 floor if label == "floor" else measure)
                   for label, (process, log) in runs.items()}
    except (MeasureError, OSError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1

    for label, values in results.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{label}_{unit} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
