#!/usr/bin/env python3
# ============================================================================
# sweeps.py   records of the two-tone sweeps
# ============================================================================
"""Writes the record of one two-tone sweep from the log kept by its make target."""

import argparse
import math
import os
import re
import sys

BENCH = "im3"
TARGETS = {"levels": "im3-levels", "cp": "cp-sweep", "corners": "im3-corners"}
# Settings that a sweep holds at one word, such as the tones of the two-tone
HELD = ("tones",)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRAWN = ("gilbert_core", "input_network")


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log and printout
# ----------------------------------------------------------------------------
def read_log(text):
    """Command, commit, printout lines and exit status of one sweep's log."""
    lines = [line.rstrip() for line in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if len(lines) < 3 or not lines[0].startswith("$ signoff sim ") or not lines[1].startswith("commit "):
        raise SweepError("log does not begin with the signoff command and the commit")
    status = re.fullmatch(r"exit status (\d+)", lines[-1])
    if not status:
        raise SweepError("log does not end with the exit status of signoff")
    return {"command": lines[0][2:], "commit": lines[1][7:], "printout": lines[2:-1],
            "status": int(status.group(1))}


def read_record(text):
    """The log held in a record, from its command line to its exit status."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("$ signoff sim ")]
    ends = [index for index, line in enumerate(lines) if line.startswith("exit status ")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SweepError("record holds no single signoff printout")
    return read_log("\n".join(lines[starts[0]:ends[0] + 1]))


def requested(command):
    """Corners and the swept parameter with its values, from the signoff command."""
    words = command.split()
    corners, swept, values = None, None, [None]
    for index, word in enumerate(words[:-1]):
        if word == "--corner":
            corners = words[index + 1].split(",")
        elif word == "--at":
            name, _, text = words[index + 1].partition("=")
            if name in HELD and re.fullmatch(r"\w+", text):
                continue
            if swept is not None:
                raise SweepError(f"command sweeps both {swept} and {name}")
            try:
                swept, values = name, [float(value) for value in text.split(",")]
            except ValueError:
                raise SweepError(f"sweep values are not numbers: {words[index + 1]}")
    if not corners:
        raise SweepError(f"command names no corners: {command}")
    return corners, swept, values


def parse(printout):
    """Runs of the bench by corner and swept value: figures, or the reason for none."""
    runs = {}
    pattern = re.compile(rf"{BENCH} (\S+?)((?: \w+=[^\s:,]+)*): (.*)")
    for line in printout:
        match = pattern.fullmatch(line)
        if not match:
            continue
        corner, settings, payload = match.groups()
        swept = [setting.split("=") for setting in settings.split()
                 if setting.split("=")[0] not in HELD]
        if len(swept) > 1 or any(not re.fullmatch(NUMBER, value) for _, value in swept):
            continue
        name, value = swept[0] if swept else (None, None)
        key = (corner, name, None if value is None else float(value))
        if key in runs:
            raise SweepError(f"{corner} {name}={value} is printed twice")
        items = [item.split("=", 1) for item in payload.split(", ")]
        if all(len(item) == 2 and re.fullmatch(r"\w+", item[0]) and re.fullmatch(NUMBER, item[1])
               for item in items):
            runs[key] = {figure: float(number) for figure, number in items}
        else:
            runs[key] = payload
    return runs


def netlists(printout):
    """What signoff says it simulated, from its closing line."""
    for line in printout:
        match = re.match(r"Not a sign-off\. (.+?)(?:; runs in .*)?$", line)
        if match:
            return match.group(1)
    raise SweepError("printout has no line naming the netlists")


def collect(runs, corners, swept, values, figures):
    """The wanted figures of every requested run, in the requested order."""
    table = []
    for corner in corners:
        for value in values:
            where = corner if swept is None else f"{corner} {swept}={value:g}"
            run = runs.get((corner, swept, value))
            if run is None:
                raise SweepError(f"{where}: no line in the printout")
            if isinstance(run, str):
                raise SweepError(f"{where}: {run}")
            missing = [figure for figure in figures if figure not in run]
            if missing:
                raise SweepError(f"{where}: no value of {', '.join(missing)}")
            table.append((corner, value, {figure: run[figure] for figure in figures}))
    return table


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def fit(inputs, outputs):
    """Least-squares slope and intercept of a straight line."""
    count = len(inputs)
    if count != len(outputs) or count < 2 or len(set(inputs)) < 2:
        raise SweepError("a slope needs two or more distinct levels")
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def dbv(millivolts):
    if millivolts <= 0:
        raise SweepError(f"IF tone of {millivolts} mV has no level in dBV")
    return 20 * math.log10(millivolts / 1e3)


def lowest(values):
    """Key and value of the least value."""
    key = min(values, key=values.get)
    return key, values[key]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def render(header, rows):
    """A Markdown table with its columns aligned."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(text.ljust(width) if column == 0 else text.rjust(width)
                               for column, (text, width) in enumerate(zip(row, widths))) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) if column == 0 else "-" * (width + 1) + ":"
                                   for column, width in enumerate(widths)) + "|")
    return lines


LABELS = (("cp", "with Cp"), ("nocp", "without Cp"))


def levels_table(runs, corners, swept, values):
    if swept != "prf" or len(corners) != 1:
        raise SweepError("a level sweep runs prf at one corner")
    wanted = [f"{name}_{label}_{unit}" for label, _ in LABELS
              for name, unit in (("if", "mv"), ("im3", "dbc"), ("iip3", "dbm"))]
    table = collect(runs, corners, swept, values, wanted)

    rows, levels, series = [], [], {label: {"tone": [], "im3": []} for label, _ in LABELS}
    for _, level, figures in table:
        row = [f"{level:g}"]
        for label, _ in LABELS:
            tone = dbv(figures[f"if_{label}_mv"])
            product = tone + figures[f"im3_{label}_dbc"]
            step = "-"
            if levels:
                step = f"{(product - series[label]['im3'][-1]) / (level - levels[-1]):.2f}"
            series[label]["tone"].append(tone)
            series[label]["im3"].append(product)
            row += [f"{figures[f'if_{label}_mv']:.3f}", f"{tone:.2f}", f"{product:.2f}", step,
                    f"{figures[f'iip3_{label}_dbm']:.2f}"]
        rows.append(row)
        levels.append(level)

    fits = {}
    for label, _ in LABELS:
        tone_slope, tone_offset = fit(levels, series[label]["tone"])
        im3_slope, im3_offset = fit(levels, series[label]["im3"])
        if abs(im3_slope - tone_slope) < 1e-9:
            raise SweepError(f"{label}: tone and IM3 lines are parallel and meet nowhere")
        intercept = (tone_offset - im3_offset) / (im3_slope - tone_slope)
        fits[label] = {"tone": tone_slope, "im3": im3_slope, "iip3": intercept}

    corner = corners[0]
    lines = [f"## 1. Wanted tone and IM3 product against input level ({corner})", "",
             "The wanted tone is the weaker of the two IF tones (peak, differential), and the "
             "IM3 product is the larger of the two, both in dBV (0 dBV is 1 V peak). "
             "The step is the IM3 product's slope from the level in the row above, in dB per dB, "
             "and IIP3 is the 3:1 rule at each level.", ""]
    header = ["RF dBm"]
    for _, words in LABELS:
        header += [f"tone mV {words}", "tone dBV", "IM3 dBV", "step", "IIP3 dBm"]
    lines += render(header, rows)
    lines += ["", f"## 2. Fitted slopes ({corner})", "",
              f"The slopes are least-squares fits over the {len(levels)} levels, in dB per dB of "
              "RF power per tone. The fitted IIP3 is the input level where the two fitted lines meet.", ""]
    slope_rows = [
        ["Wanted tone slope"] + [f"{fits[label]['tone']:.2f}" for label, _ in LABELS],
        ["IM3 product slope"] + [f"{fits[label]['im3']:.2f}" for label, _ in LABELS],
        ["IM3 slope less 3"] + [f"{round(fits[label]['im3'] - 3, 2) + 0.0:+.2f}" for label, _ in LABELS],
        ["Fitted IIP3, dBm"] + [f"{fits[label]['iip3']:.2f}" for label, _ in LABELS],
    ]
    lines += render(["Figure"] + [words for _, words in LABELS], slope_rows)
    return lines, fits


def cp_table(runs, corners, swept, values):
    if swept != "cp_pf" or len(corners) != 1:
        raise SweepError("a Cp sweep runs cp_pf at one corner")
    wanted = ["im3_cp_dbc", "iip3_cp_dbm", "oip3_cp_dbm", "cg_cp_db", "if_cp_mv"]
    table = collect(runs, corners, swept, values, wanted)
    rows = [[f"{value:g}"] + [f"{figures[name]:.2f}" for name in wanted] for _, value, figures in table]
    lines = [f"## 1. Two-tone figures against Cp ({corners[0]})", "",
             "Each Cp is the total of one side's capacitors from gate to source, and 0 pF means "
             "they are taken out. The tones are at the default level of the bench.", ""]
    lines += render(["Cp pF", "IM3 dBc", "IIP3 dBm", "OIP3 dBm", "CG dB", "IF tone mV"], rows)
    return lines, table


def corners_table(runs, corners, swept, values):
    if swept is not None:
        raise SweepError("a corner run sweeps no parameter")
    wanted = [f"{name}_{label}_{unit}" for label, _ in LABELS
              for name, unit in (("im3", "dbc"), ("iip3", "dbm"), ("oip3", "dbm"))]
    wanted.append("im3_floor_dbc")
    table = collect(runs, corners, swept, values, wanted)
    rows = [[corner] + [f"{figures[name]:.2f}" for name in wanted] for corner, _, figures in table]
    header = ["Corner"]
    for _, words in LABELS:
        header += [f"IM3 dBc {words}", "IIP3 dBm", "OIP3 dBm"]
    header.append("IM3 bins, one tone, dBc")
    lines = ["## 1. Two-tone figures at each corner", "",
             "The tones are at the default level of the bench. The last column is the floor "
             "of the IM3 bins in a run with one tone.", ""]
    lines += render(header, rows)
    worst = []
    for label, words in LABELS:
        corner, value = lowest({corner: figures[f"iip3_{label}_dbm"] for corner, _, figures in table})
        worst.append(f"The lowest IIP3 {words} is {value:.2f} dBm, at {corner}.")
    lines += ["", " ".join(worst)]
    return lines, table


TABLES = {"levels": levels_table, "cp": cp_table, "corners": corners_table}


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def check_expected(kind, expected, corners, values):
    """Fails unless the command ran exactly the points that the make target lists."""
    if expected is None:
        return
    if kind == "corners":
        if expected.split(",") != corners:
            raise SweepError(f"command runs corners {','.join(corners)}, not {expected}")
        return
    try:
        wanted = [float(value) for value in expected.split(",")]
    except ValueError:
        raise SweepError(f"expected values are not numbers: {expected}")
    if wanted != values:
        raise SweepError(f"command runs {values}, not {expected}")


def record(kind, log_text, name, expected=None):
    """Text of the record and whether the sweep and its table are whole."""
    log = read_record(log_text)
    lines = [f"# {name}   generated by make {TARGETS[kind]} from signoff's printout, do not edit",
             f"# Simulated at commit {log['commit']}. The printout is kept as signoff gave it, failures included.",
             "", f"$ {log['command']}", f"commit {log['commit']}"]
    lines += log["printout"] + [f"exit status {log['status']}", ""]
    try:
        corners, swept, values = requested(log["command"])
        check_expected(kind, expected, corners, values)
        source = netlists(log["printout"])
        table, _ = TABLES[kind](parse(log["printout"]), corners, swept, values)
        extracted = [cell for cell in DRAWN if cell not in source]
        drawn = f", and {' and '.join(extracted)} from their extracted layouts" if extracted else ""
        lines += table + ["", f"Source: ngspice on transistors, {source[0].lower()}{source[1:]}{drawn}."]
        whole = log["status"] == 0
    except SweepError as error:
        lines += ["## 1. Table", "", f"No table: {error}."]
        whole = False
    if log["status"] != 0:
        lines += ["", f"signoff exited with status {log['status']}."]
    return "\n".join(lines) + "\n", whole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(TABLES))
    parser.add_argument("log")
    parser.add_argument("record")
    parser.add_argument("--expect", help="the corners or values that the make target asked for")
    # Join --expect to its value, because argparse takes -35,-30 for an option.
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 1):
        if argv[index] == "--expect":
            argv[index:index + 2] = [f"--expect={argv[index + 1]}"]
            break
    args = parser.parse_args(argv)
    try:
        text, whole = record(args.kind, open(args.log).read(), os.path.basename(args.record),
                              args.expect)
    except (SweepError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    with open(args.record, "w") as handle:
        handle.write(text)
    print(text[text.index("exit status"):], end="")
    return 0 if whole else 1


if __name__ == "__main__":
    sys.exit(main())
