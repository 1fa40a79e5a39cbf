#!/usr/bin/env python3
# ============================================================================
# currents.py   mean currents of the Gilbert core's paths
# ============================================================================
"""Runs the receive deck with a zero-volt source on every current path of the
core and prints the mean current of each path in mA, or writes the current
table from a run's printout (--table).

Each figure is the current that leaves the core's wiring at that end, into a
device terminal or out of a pin, so the figures of one net sum to zero. The
printout and the table carry the stamp of the core's cell in the netlist
that was simulated, which the rule script compares with the netlist it
checks.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import spectrum  # noqa: E402
from core_netlist import CORE, STAMP_DIGITS, StampError, stamp  # noqa: E402
from decks import expand, ngspice_failed, spiceinit  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTANCE = "xdut.xanalog.xcore"
START    = 20e-9
STOP     = 60e-9
STAMP    = re.compile(r"\s*netlist_stamp\s+(\S+)\s*$")

# Device, its model, the net at its gate (unused for a resistor) and the net
# at each end
DEVICES = [
    ("RL1", "rppd",         "vdda",  {"top": "vdda", "bottom": "if_p"}),
    ("RL2", "rppd",         "vdda",  {"top": "vdda", "bottom": "if_n"}),
    ("M1",  "sg13_lv_nmos", "rf_gp", {"drain": "drain_p", "source": "src_p"}),
    ("M2",  "sg13_lv_nmos", "rf_gn", {"drain": "drain_n", "source": "src_n"}),
    ("M3",  "sg13_lv_nmos", "lo_gp", {"drain": "if_p", "source": "drain_p"}),
    ("M4",  "sg13_lv_nmos", "lo_gn", {"drain": "if_n", "source": "drain_p"}),
    ("M5",  "sg13_lv_nmos", "lo_gp", {"drain": "if_n", "source": "drain_n"}),
    ("M6",  "sg13_lv_nmos", "lo_gn", {"drain": "if_p", "source": "drain_n"}),
]
PINS  = ["vdda", "src_p", "src_n", "if_p", "if_n"]
PATHS = [f"{name}.{end}" for name, _, _, ends in DEVICES for end in ends] + PINS

# 40 ns: 204 LO, 208 RF and 4 IF periods
BODY = """
.param prf    = -30
.param prf2   = -300
.param frf2   = 5.21g
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
{receive}
.control
save {vectors}
tran 5p {stop} {start} 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata currents.txt {vectors}
.endc
.end
"""


def figure_name(path):
    return path.replace(".", "_").lower() + "_ma"


# ----------------------------------------------------------------------------
# Core with its ammeters
# ----------------------------------------------------------------------------
def role(words):
    """Device and the word index of each end, for a core line on a path."""
    nets = [word.lower() for word in words]
    for name, model, head, ends in DEVICES:
        if model not in nets:
            continue
        if model == "rppd":
            positions = [1, 2]
        elif nets[2] == head:
            positions = [1, 3]
        else:
            continue
        where = {nets[position]: position for position in positions}
        if set(where) == set(ends.values()):
            return name, {end: where[net] for end, net in ends.items()}
    return None


def with_ammeters(cells):
    """The cell netlist with a zero-volt source on every path of the core."""
    lines = cells.splitlines()
    out, inside, sources, found = [], False, {}, set()
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == CORE
            if inside:
                ports = [word.lower() for word in words[2:]]
                missing = [pin for pin in PINS if pin not in ports]
                if missing:
                    raise MeasureError(f"{CORE} has no port {', '.join(missing)}")
                words = words[:2] + [f"{word}__pin" if word.lower() in PINS else word for word in words[2:]]
                out.append(" ".join(words))
                for pin in PINS:
                    source = f"vpin_{pin}"
                    out.append(f"{source} {pin}__pin {pin} 0")
                    sources[pin] = [(source, -1)]
                continue
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and (match := role(words)):
            name, positions = match
            found.add(name)
            for end, position in positions.items():
                path = f"{name}.{end}"
                count = len(sources.get(path, []))
                source = f"vam_{name}_{end}_{count}".lower()
                node = f"{words[position]}__{name}_{end}_{count}".lower()
                out.append(f"{source} {words[position]} {node} 0")
                sources.setdefault(path, []).append((source, 1))
                words[position] = node
            line = " ".join(words)
        out.append(line)
    missing = [name for name, _, _, _ in DEVICES if name not in found]
    if missing:
        raise MeasureError(f"{CORE} lacks {', '.join(missing)} in the cell netlist")
    return "\n".join(out) + "\n", sources


# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------
def vector(source):
    return f"i(v.{INSTANCE}.{source})"


def run(folder, header, cells):
    netlist, sources = with_ammeters(cells)
    path = os.path.join(folder, "currents_cells.spice")
    with open(path, "w") as handle:
        handle.write(netlist)
    names = [vector(source) for parts in sources.values() for source, _ in parts]
    deck = os.path.join(folder, "currents.sp")
    with open(deck, "w") as handle:
        handle.write("currents: mean currents of the core's paths, RF -30 dBm, LO 0 dBm\n")
        handle.write(f".include {header}\n.include {path}\n")
        handle.write(BODY.format(receive=expand("benches/receive.spice", ROOT, folder),
                                 vectors=" ".join(names), start=START, stop=STOP))
    log = os.path.join(folder, "currents.log")
    status = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder).returncode
    if ngspice_failed(status, log):
        raise MeasureError(f"ngspice failed, see {log}")

    return window_means(os.path.join(folder, "currents.txt"), sources)


def window_means(path, sources):
    """Mean of each path's signed sum of source currents over the window."""
    table = spectrum.load(path, [vector(source).lower() for parts in sources.values() for source, _ in parts])
    time = table["time"]
    if abs(time[0] - START) > 1e-12 or abs(time[-1] - STOP) > 1e-12:
        raise MeasureError(f"{path}: spans {time[0]:.4g} to {time[-1]:.4g} s, not the window")
    means = {}
    for name, parts in sources.items():
        total = sum(sign * table[vector(source).lower()] for source, sign in parts)
        means[name] = np.trapezoid(total, time) / (time[-1] - time[0])
    return means


def main_bench():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"environment lacks {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    netlist = stamp(cells)
    means = run(folder, os.path.abspath(os.environ["SIGNOFF_HEADER"]), cells)
    print(f"netlist_stamp {netlist}")
    for path in PATHS:
        print(f"{figure_name(path)} = {1e3 * means[path]:.6g}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def read_figures(log):
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    figures, stamps = {}, []
    for line in open(log, errors="replace"):
        if found := STAMP.match(line):
            stamps.append(found[1])
            continue
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: not a number: {line.strip()}")
    missing = [path for path in PATHS if figure_name(path) not in figures]
    if missing:
        raise MeasureError(f"{log}: no figure for {', '.join(missing)}")
    if len(stamps) != 1 or not STAMP_DIGITS.fullmatch(stamps[0]):
        raise MeasureError(f"{log}: needs one netlist stamp of 16 hex digits, found {stamps or 'none'}")
    return {path: figures[figure_name(path)] for path in PATHS}, stamps[0]


def write_table(log, out, corner):
    currents, netlist = read_figures(log)
    with open(out, "w") as handle:
        handle.write(f"# {os.path.basename(out)}   generated by make currents from benches/currents.py, do not edit\n")
        handle.write(f"# Mean currents over whole LO periods at {corner}, RF -30 dBm, LO 0 dBm, core from its\n")
        handle.write("# extraction. Each is the current leaving the wiring at that end, into the device\n")
        handle.write("# terminal or out of the pin, in mA. The stamp is that of the core's cell in the\n")
        handle.write("# simulated netlist, and make rules refuses the table for any other netlist.\n")
        handle.write(f"# stamp {netlist}\n")
        handle.write(f"# {'path':<12} {'current_ma':>10}\n")
        for path in PATHS:
            handle.write(f"{path:<14} {currents[path]:>10.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", nargs=2, metavar=("LOG", "OUT"),
                        help="write the table from the bench's printout")
    parser.add_argument("--corner", default="ff_hot")
    args = parser.parse_args(argv)
    try:
        if args.table:
            write_table(*args.table, args.corner)
        else:
            main_bench()
    except (MeasureError, StampError, OSError) as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
