#!/usr/bin/env python3
# ============================================================================
# ripple.py   ripple sidebands with the floor from a run without ripple
# ============================================================================
"""Runs the ripple deck with its supply ripple and a copy without it, side by
side, and prints the larger sideband with the floor of the same bins."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "measure"))
sys.path.insert(0, HERE)
import im3  # noqa: E402
import spectrum  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT = os.path.dirname(HERE)
DECK = "benches/ripple.sp"
RUNS = {"ripple": None, "ripple_floor": "0"}


def deck_text(body, ripple, table):
    """The ripple deck with its ripple set (None keeps it) and its table renamed."""
    text, count = re.subn(r"^wrdata\s+ripple\.txt\b", f"wrdata {table}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{DECK}: expected one wrdata of ripple.txt, found {count}")
    if ripple is not None:
        text, count = re.subn(r"^\.param\s+ripple\s*=\s*\S+", f".param ripple = {ripple}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise MeasureError(f"{DECK}: expected one .param ripple, found {count}")
    return text


def start(folder, name, header, netlist, body, ripple):
    title, rest = body.split("\n", 1)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(deck_text(rest, ripple, f"{name}.txt"))
    log = os.path.join(folder, f"{name}.log")
    return subprocess.Popen(["ngspice", "-b", deck, "-o", log], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT), log


def finish(name, process, log):
    if im3.ngspice_failed(process.wait(), log):
        raise MeasureError(f"{name}: ngspice failed, see {log}")


def main(argv=None):
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"environment lacks {', '.join(missing)}")
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(im3.spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))
        body = im3.expand(DECK, ROOT)

        runs = {name: start(folder, name, header, netlist, body, ripple)
                for name, ripple in RUNS.items()}
        for name, (process, log) in runs.items():
            finish(name, process, log)
        return spectrum.main(["ripple", "--dir", folder])
    except (MeasureError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
