#!/usr/bin/env python3
# ============================================================================
# im3.py   two-tone IM3 at typical, with Cp and without
# ============================================================================
"""Runs the two-tone receive deck on the netlist as built and on a copy
without Cp1 and Cp2, and prints the IM3 of each against the wanted tones."""

import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import spectrum  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PRF = -30
F_TONE1 = 5.200e9
F_TONE2 = 5.210e9
F_IF1 = F_TONE1 - spectrum.F_LO
F_IF2 = F_TONE2 - spectrum.F_LO
CP_DEVICES = ("xcp1", "xcp2")

# 20 ns settling, then 100 ns (one period of the 10 MHz spacing)
BODY = f"""
.param prf    = {PRF}
.param prf2   = {PRF}
.param frf2   = {F_TONE2:.6g}
.param ripple = 0
.param test_at  = 1
.param thr_diff = 0
{{receive}}
.control
save v(if_p) v(if_n)
tran 5p 120n 20n 5p
linearize
set wr_vecnames
set wr_singlescale
wrdata {{table}} v(if_p) v(if_n)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------
def without_cp(netlist):
    """The cell netlist with Cp1 and Cp2 taken out of gilbert_core."""
    kept, removed, inside = [], [], False
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "gilbert_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in CP_DEVICES:
            removed.append(keyword)
            continue
        kept.append(line)
    if sorted(removed) != sorted(CP_DEVICES):
        raise MeasureError(f"gilbert_core holds {removed or 'none'} of {', '.join(CP_DEVICES)}")
    return "\n".join(kept) + "\n"


def expand(path, root, depth=0):
    """A project SPICE file with its project includes inlined and $ROOT set."""
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in open(full):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines.append(expand(match.group(1), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def spiceinit(pdk_root, root):
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(glob.glob(os.path.join(folder, "*.osdi")))
    if not models:
        raise MeasureError(f"{folder}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(folder, name, header, cells, receive):
    netlist = os.path.join(folder, f"{name}_cells.spice")
    with open(netlist, "w") as handle:
        handle.write(cells)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"im3 {name}: two tones at {PRF} dBm each\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(BODY.format(receive=receive, table=f"{name}.txt"))
    log = os.path.join(folder, f"{name}.log")
    status = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder).returncode
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return measure(os.path.join(folder, f"{name}.txt"))


def measure(path):
    table = spectrum.load(path, ["v(if_p)", "v(if_n)"])
    column = spectrum.trimmed(table, [F_IF1, F_IF2, F_IF2 - F_IF1, spectrum.F_LO])
    signal = spectrum.if_signal(column)
    wanted = min(spectrum.tone(column["time"], signal, f) for f in (F_IF1, F_IF2))
    return spectrum.intermodulation(column["time"], signal, F_IF1, F_IF2), wanted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"environment lacks {', '.join(missing)}")
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))
        receive = expand("benches/receive.spice", ROOT)
        with_cp = simulate(folder, "im3_cp", header, cells, receive)
        no_cp = simulate(folder, "im3_nocp", header, without_cp(cells), receive)
    except (MeasureError, OSError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    for label, (im3, wanted) in (("cp", with_cp), ("nocp", no_cp)):
        print(f"im3_{label}_dbc = {im3:.6g}")
        print(f"if_{label}_mv = {1e3 * wanted:.6g}")
        print(f"iip3_{label}_dbm = {PRF - im3 / 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
