#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   plots of the datasheet from sign-off runs
# ============================================================================
"""Draws the datasheet's plots from a sign-off run and the committed records."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import sweeps  # noqa: E402
from spectrum import MeasureError  # noqa: E402
from sweeps import SweepError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.5, 3.4)


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_values(path):
    """Rows of signoff's values.csv: row name to a list of (where, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: unexpected header {header}")
        rows = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise PlotError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number: {fields[2]}")
            rows.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    return rows


def by_corner(values, row, corners=CORNERS):
    """One value of a row at each corner, in the order asked."""
    found = {where: value for where, value, _, _ in values.get(row, [])}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"row {row} has no value at {', '.join(missing)}")
    return [found[corner] for corner in corners]


def transistor_iip3(record_text):
    """IIP3 with Cp and without at each corner, from the two-tone corner record."""
    log = sweeps.read_record(record_text)
    corners, swept, values = sweeps.requested(log["command"])
    _, table = sweeps.corners_table(sweeps.parse(log["printout"]), corners, swept, values)
    found = {corner: figures for corner, _, figures in table}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"record has no two-tone at {', '.join(missing)}")
    return ([found[corner]["iip3_cp_dbm"] for corner in CORNERS],
            [found[corner]["iip3_nocp_dbm"] for corner in CORNERS])


def if_spectrum(table):
    """Single-sided amplitude spectrum (V peak) of the differential IF, one bin a period."""
    column = spectrum.trimmed(table, [1e6])
    signal = spectrum.if_signal(column)
    count = len(signal)
    step = (column["time"][-1] - column["time"][0]) / (count - 1)
    amplitude = 2.0 * np.abs(np.fft.rfft(signal)) / count
    frequency = np.fft.rfftfreq(count, step)
    return frequency, amplitude


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def pyplot():
    # matplotlib is only needed here, so the tests and CI run without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def plot_corners(gain, model_iip3, iip3_cp, iip3_nocp, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    places = np.arange(len(CORNERS))

    left.bar(places, gain, width=0.5, color="tab:blue")
    left.axhline(0, color="black", linewidth=0.8)
    left.set_xticks(places, CORNERS)
    left.set_ylabel("Conversion gain (dB)")
    left.set_title("Gain, RF -30 dBm, transistors", fontsize=9)
    left.grid(True, axis="y", alpha=0.4)

    right.plot(places, model_iip3, marker="o", label="model")
    right.plot(places, iip3_cp, marker="s", label="transistors, Cp")
    right.plot(places, iip3_nocp, marker="d", label="transistors, no Cp")
    right.axhline(-3, color="tab:red", linestyle="--", linewidth=1, label="limit")
    right.set_xticks(places, CORNERS)
    right.set_ylabel("IIP3 (dBm)")
    right.set_title("IIP3, tones 5.200 and 5.201 GHz", fontsize=9)
    right.grid(True, alpha=0.4)
    right.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(frequency, amplitude, path):
    plt = pyplot()
    keep = (frequency > 94e6) & (frequency < 107e6)
    level = 20 * np.log10(np.maximum(amplitude[keep], 1e-12))
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.vlines(frequency[keep] / 1e6, -200, level, linewidth=1.2)
    axes.set_ylim(max(level.min(), -160) - 5, level.max() + 5)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Differential IF (dBV peak)")
    axes.set_title("Two-tone at -30 dBm per tone, tt, extracted core", fontsize=9)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_selftest(table, path):
    plt = pyplot()
    time = table["time"] * 1e9
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(7.0, 4.2), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.3]})
    traces = (("v(xdut.gm_en)", "gm_en"), ("v(xdut.cmp_clk)", "cmp_clk"),
              ("v(done)", "done"), ("v(pass)", "pass"))
    for offset, (name, label) in enumerate(traces):
        swing = max(float(np.max(table[name])), 1e-3)
        logic.plot(time, table[name] / swing * 0.8 + 1.2 * offset, linewidth=0.8)
        logic.text(-5, 1.2 * offset + 0.3, label, ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_xlim(time[0], time[-1])
    logic.set_title("Self-test with RF at -30 dBm, tt, transistors with the sequencer", fontsize=9)

    detector = 1e3 * (table["v(xdut.xanalog.det_p)"] - table["v(xdut.xanalog.det_n)"])
    threshold = 1e3 * (table["v(thr_p)"] - table["v(thr_n)"])
    analog.plot(time, detector, linewidth=0.8, label="det_p - det_n")
    analog.plot(time, threshold, linewidth=0.8, linestyle="--", label="thr_p - thr_n")
    analog.set_xlabel("Time (ns)")
    analog.set_ylabel("mV")
    analog.grid(True, alpha=0.4)
    analog.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def schematic(cell, path):
    """The cell's schematic, from xschem's own SVG export, as a cropped PNG."""
    import cairosvg
    from PIL import Image, ImageChops

    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "xschem", "xschemrc")
    with tempfile.TemporaryDirectory() as folder:
        svg, png = os.path.join(folder, f"{cell}.svg"), os.path.join(folder, f"{cell}.png")
        command = ["xschem", "-x", "-q", "--rcfile", rcfile,
                   "--tcl", "set undo_type memory; set dark_colorscheme 0",
                   "--svg", "--plotfile", svg, os.path.join(ROOT, "xschem", f"{cell}.sch")]
        subprocess.run(command, cwd=folder, check=True, capture_output=True)
        if not os.path.isfile(svg):
            raise PlotError(f"xschem wrote no SVG of {cell}")
        cairosvg.svg2png(url=svg, write_to=png, output_width=1400, background_color="white")
        image = Image.open(png).convert("RGB")
        box = ImageChops.difference(image, Image.new("RGB", image.size, "white")).getbbox()
        if box is None:
            raise PlotError(f"the SVG of {cell} is empty")
        margin = 20
        box = (max(box[0] - margin, 0), max(box[1] - margin, 0),
               min(box[2] + margin, image.width), min(box[3] + margin, image.height))
        image.crop(box).save(path, optimize=True)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "downmixer"),
                        help="folder of a whole sign-off run of the macro")
    parser.add_argument("--selftest", default=None,
                        help="run folder of the self-test bench with RF on (default: in --run)")
    parser.add_argument("--two-tone", default=os.path.join(ROOT, "build", "signoff", "records", "im3_corners",
                                                           "im3", "spec", "im3", "tt", "im3_cp.txt"),
                        help="two-tone table at the specification's tones (default: from make im3-corners)")
    parser.add_argument("--images", default=os.path.join(ROOT, "doc", "images"))
    args = parser.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    selftest = args.selftest or os.path.join(spec, "selftest", "tt_rf_on_1")
    try:
        values = read_values(os.path.join(spec, "values.csv"))
        gain = by_corner(values, "conversion_gain")
        model_iip3 = by_corner(values, "iip3")
        record = open(os.path.join(ROOT, "doc", "records", "im3_corners.txt")).read()
        iip3_cp, iip3_nocp = transistor_iip3(record)
        two_tone = spectrum.load(args.two_tone, ["v(if_p)", "v(if_n)"])
        frequency, amplitude = if_spectrum(two_tone)
        waveform = spectrum.load(os.path.join(selftest, "selftest.txt"),
                                 ["v(xdut.gm_en)", "v(xdut.cmp_clk)", "v(pass)", "v(done)",
                                  "v(xdut.xanalog.det_p)", "v(xdut.xanalog.det_n)",
                                  "v(thr_p)", "v(thr_n)"])
    except (PlotError, MeasureError, SweepError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.images, exist_ok=True)
    plot_corners(gain, model_iip3, iip3_cp, iip3_nocp, os.path.join(args.images, "corners.png"))
    plot_spectrum(frequency, amplitude, os.path.join(args.images, "two_tone.png"))
    plot_selftest(waveform, os.path.join(args.images, "selftest.png"))
    schematic("gilbert_core", os.path.join(args.images, "gilbert_core_schematic.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
