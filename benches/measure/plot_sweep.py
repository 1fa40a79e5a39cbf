#!/usr/bin/env python3
# ============================================================================
# plot_sweep.py   IIP3, OIP3 and gain against Cp, from its record
# ============================================================================
"""Plots IIP3, OIP3 and conversion gain against Cp from the Cp sweep record."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeps  # noqa: E402
from sweeps import SweepError  # noqa: E402

FIGURES = (("iip3_cp_dbm", "IIP3", "dBm"), ("oip3_cp_dbm", "OIP3", "dBm"), ("cg_cp_db", "Conversion gain", "dB"))


def series(text):
    """Cp values and each plotted figure, read from the record's printout."""
    log = sweeps.read_record(text)
    corners, swept, values = sweeps.requested(log["command"])
    _, table = sweeps.cp_table(sweeps.parse(log["printout"]), corners, swept, values)
    source = sweeps.netlists(log["printout"]).split(" of ")[0].lower()
    data = {"cp_pf": [value for _, value, _ in table], "corner": corners[0], "source": source}
    for name, _, _ in FIGURES:
        data[name] = [figures[name] for _, _, figures in table]
    return data


def plot(data, path):
    # matplotlib is only needed here, so the tests and CI run without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for (name, label, unit), marker in zip(FIGURES, "osd"):
        axes.plot(data["cp_pf"], data[name], marker=marker, label=f"{label} ({unit})")
    axes.set_xlabel("Cp per side (pF)")
    axes.set_ylabel("dBm or dB")
    axes.set_title(f"Two-tone figures against Cp, {data['corner']}, {data['source']}")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("image")
    args = parser.parse_args(argv)
    try:
        data = series(open(args.record).read())
    except (SweepError, OSError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1
    plot(data, args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
