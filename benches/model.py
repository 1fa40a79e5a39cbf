#!/usr/bin/env python3
# ============================================================================
# model.py   model fit from block runs at one corner, and model against macro
# ============================================================================
"""Fits the real-number model to block runs at one corner, runs it in Icarus
and Verilator, and prints its IIP3, its gain beside the macro's and the
checks of its fit."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "measure"))
import core_netlist  # noqa: E402
import decks  # noqa: E402
import model_fit as fit  # noqa: E402
import spectrum  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT = os.path.dirname(HERE)

PARALLEL     = 4
AGREEMENT_DB = 0.01

# Levels in dBm per tone: the small-signal runs, the model's gain check,
# the macro's compression point and the block two-tones
SMALL, CHECK, HIGH = -40, -30, -10
TWO_TONE_LEVELS    = (-28, -20)
LO_DBM             = 0

F_LO     = spectrum.F_LO
F_RF     = spectrum.F_RF
F_IF     = spectrum.F_IF
F_WIDE   = 5.220e9
F_NARROW = 5.201e9
# The quad's third tone lands at 440 MHz, near the IF pole, on no product
F_POLE   = 5.540e9

# Block windows in ns. The IF drifts for about 100 ns after the sources
# start and the drift lands in the bins beside a tone, so a window that a
# product is read from starts at 100 ns. Single tones are settled at 60 ns.
# 50 ns puts every tone, product and floor bin on the 20 MHz grid.
PRODUCT_WINDOW = (100, 150)
TONE_WINDOW    = (60, 110)

# The specification's IIP3 limit, where the model's floor is held
IIP3_LIMIT_DBM = -3

# Seed of the worst LO feedthrough sample: sample 4 of
# signoff sim signoff/downmixer.toml feedthrough --corner tt --samples 16
WORST_FEEDTHROUGH_SEED = 4

MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                     "cornerHBT.lib")

MODEL_SOURCES = ["model/model_tb.sv", "model/downmixer_model.sv", "rtl/sequencer.sv"]
SIMULATORS    = ("icarus", "verilator")

BLOCK_TEMPLATE    = "benches/model_core.sp"
DETECTOR_TEMPLATE = "benches/model_detector.sp"
CONVERSION_DECK   = "benches/conversion.sp"
FEEDTHROUGH_DECK  = "benches/feedthrough.sp"

BLOCK_VECTORS = ["v(if_p)", "v(if_n)", "v(rf_gp)", "v(rf_gn)", "i(vid_p)", "i(vid_n)", "v(vdda)"]
CONVERSION_VECTORS = ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(emf_ref)", "v(coil_ohm)",
                      "v(vdda)", "v(vddd)", "i(vdda)", "i(vddd)",
                      "v(xdut.xanalog.src_p)", "v(xdut.xanalog.src_n)"]

# Detector envelope steps, from model_detector.sp
DETECTOR_STEP  = 200e-9
DETECTOR_LEVEL = 50e-9
DETECTOR_ENDS  = (200e-9, 400e-9, 600e-9, 800e-9)


# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
def block(prf=-300, prf2=-300, injected=(0.0, 0.0, 0.0), window=TONE_WINDOW):
    """Settings of one run of the core on its neighbouring leaves."""
    first, second, third = injected
    return {"PRF": f"{prf:g}", "PRF2": f"{prf2:g}", "FRF2": f"{F_WIDE:.6g}",
            "IINJ": f"{first:.6g}", "FINJ": f"{F_RF:.6g}",
            "IINJ2": f"{second:.6g}", "FINJ2": f"{F_WIDE:.6g}",
            "IINJ3": f"{third:.6g}", "FINJ3": f"{F_POLE:.6g}",
            "START": f"{window[0]:g}n", "STOP": f"{window[1]:g}n"}


def transconductor_runs():
    """Transconductor runs: RF from the source, the quad switching, nothing injected."""
    low, high = TWO_TONE_LEVELS
    return {"gm_small": block(SMALL),
            "gm_low":   block(low, low, window=PRODUCT_WINDOW),
            "gm_high":  block(high, high, window=PRODUCT_WINDOW)}


def quad_runs(currents):
    """Quad runs: RF off, the transconductor's own tone currents injected at
    its drains. The small run adds an equal tone at F_POLE for the IF pole."""
    small, low, high = (currents[name] for name in ("gm_small", "gm_low", "gm_high"))
    return {"quad_small": block(injected=(small, 0.0, small)),
            "quad_low":   block(injected=(low, low, 0.0), window=PRODUCT_WINDOW),
            "quad_high":  block(injected=(high, high, 0.0), window=PRODUCT_WINDOW)}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def mismatch_header(text, seed):
    """The corner's header on the kit's mismatch sections, drawing sample seed."""
    lines, switched = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = os.path.basename(words[1])
            if library in MISMATCH_SECTIONS:
                if words[2].lower().endswith(("_mismatch", "_stat")):
                    raise MeasureError(f"header already draws mismatch: {line.strip()}")
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
                switched.add(library)
        if words and words[0].lower() == ".option" and re.search(r"\bseed\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            switched.add("seed")
        lines.append(line)
    missing = [name for name in MISMATCH_SECTIONS + ("seed",) if name not in switched]
    if missing:
        raise MeasureError(f"header lacks {', '.join(missing)} for the mismatch run")
    return "\n".join(lines) + "\n"


def fill(text, settings, source):
    for key, value in settings.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"{source}: no value for {', '.join(sorted(set(left)))}")
    return text


WRDATA = re.compile(r"^(\s*wrdata\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
PRF    = re.compile(r"^(\s*\.param\s+prf\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)


def retabled(text, table, source):
    """The deck with its one wrdata writing to table."""
    text, count = WRDATA.subn(lambda match: match.group(1) + table, text)
    if count != 1:
        raise MeasureError(f"{source}: {count} wrdata lines, not one")
    return text


def releveled(text, level, source):
    """The deck with its RF power per tone set to level."""
    text, count = PRF.subn(lambda match: match.group(1) + f"{level:g}", text)
    if count != 1:
        raise MeasureError(f"{source}: {count} lines set prf, not one")
    return text


def write_deck(folder, name, source, header, includes, settings=None, level=None):
    """A project deck, expanded, retabled and filled, with the corner's
    header and the cells after its title."""
    text = decks.expand(source, ROOT, folder)
    text = retabled(fill(text, dict(settings or {}, TABLE=f"{name}.txt"), source), f"{name}.txt", source)
    if level is not None:
        text = releveled(text, level, source)
    title, body = text.split("\n", 1)
    lines = [title, f".include {header}"] + [f".include {path}" for path in includes]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    return deck


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model_builds(folder):
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    return {
        "icarus": ["iverilog", "-g2012", "-s", "model_tb", "-o", os.path.join(folder, "model_tb.vvp")]
        + sources,
        "verilator": ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "model_tb",
                      "--Mdir", os.path.join(folder, "verilator"), "-o", "model_tb"] + sources,
    }


def model_command(folder, simulator, parameters, table, stimulus):
    if simulator == "icarus":
        command = ["vvp", "-n", os.path.join(folder, "model_tb.vvp")]
    else:
        command = [os.path.join(folder, "verilator", "model_tb")]
    settings = dict(stimulus, model_params=parameters, out=table)
    return command + [f"+{name}={value}" for name, value in settings.items()]


def model_stimuli(vdd, lo_amplitude):
    common = {"vdd": f"{vdd:.6g}", "lo_amp": f"{lo_amplitude:.9g}", "lo_freq": f"{F_LO:.9g}",
              "start_ns": "20"}

    def single(level, stop_ns):
        return dict(common, rf_amp=f"{fit.emf(level) / 2:.9g}", rf_freq=f"{F_RF:.9g}",
                    stop_ns=f"{stop_ns}")

    rf = fit.emf(CHECK) / 2
    return {
        "check":  single(CHECK, 60),
        "high":   single(HIGH, 60),
        "floor":  single(CHECK, 1020),
        "narrow": dict(single(CHECK, 1020), rf2_amp=f"{rf:.9g}", rf2_freq=f"{F_NARROW:.9g}"),
    }


def build_failed(status, log):
    return status != 0


def model_failed(status, log):
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    return status != 0 or bool(re.search(r"fatal|error", text, re.IGNORECASE))


# ----------------------------------------------------------------------------
# Job pool
# ----------------------------------------------------------------------------
def run_jobs(jobs, folder, parallel=PARALLEL):
    """Runs (name, command, check) jobs, at most parallel at once, and stops on a failure."""
    waiting, running, failed = list(jobs), {}, []
    while waiting or running:
        while waiting and len(running) < parallel and not failed:
            name, command, check = waiting.pop(0)
            log = os.path.join(folder, f"{name}.log")
            output = open(os.path.join(folder, f"{name}.out"), "w")
            if command[0] == "ngspice":
                process = subprocess.Popen(command + ["-o", log], cwd=folder, stdout=output,
                                           stderr=subprocess.STDOUT)
            else:
                log = output.name
                process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
            running[name] = (process, log, check, output)
        if not running:
            break
        clock.sleep(0.2)
        for name, (process, log, check, output) in list(running.items()):
            status = process.poll()
            if status is None:
                continue
            output.close()
            del running[name]
            if check(status, log):
                failed.append(f"{name} (see {log})")
    if failed:
        raise MeasureError(f"failed: {', '.join(failed)}")


# ----------------------------------------------------------------------------
# Block readings
# ----------------------------------------------------------------------------
def block_table(folder, name, frequencies):
    return spectrum.trimmed(spectrum.load(os.path.join(folder, f"{name}.txt"), BLOCK_VECTORS),
                            frequencies)


def gate(column):
    return column["v(rf_gp)"] - column["v(rf_gn)"]


def drain(column):
    return column["i(vid_p)"] - column["i(vid_n)"]


TWO_TONE_GRID = [F_IF, F_WIDE - F_LO, F_WIDE - F_RF, F_LO]


def tone_currents(folder):
    """Differential drain current per tone of each transconductor run."""
    small = block_table(folder, "gm_small", [F_RF, F_LO])
    currents = {"gm_small": spectrum.tone(small["time"], drain(small), F_RF)}
    for name in ("gm_low", "gm_high"):
        column = block_table(folder, name, TWO_TONE_GRID)
        currents[name] = float(sum(spectrum.tone(column["time"], drain(column), frequency)
                                   for frequency in (F_RF, F_WIDE)) / 2)
    return currents


def transconductor_fit(folder):
    """hin and a1 from the small run, a3 and the checks from the two-tones."""
    small = block_table(folder, "gm_small", [F_RF, F_LO])
    gate_small = spectrum.tone(small["time"], gate(small), F_RF)
    hin = gate_small / (fit.emf(SMALL) / 2)
    a1 = fit.positive("a1", spectrum.tone(small["time"], drain(small), F_RF) / gate_small)
    readings = []
    for name in ("gm_low", "gm_high"):
        column = block_table(folder, name, TWO_TONE_GRID)
        readings.append(fit.block_reading(column["time"], gate(column), drain(column),
                                          (F_RF, F_WIDE), (F_RF, F_WIDE)))
    cubic = fit.block_cubic(*readings)
    return {"hin": fit.positive("hin", hin), "a1": a1, "a3": cubic["ratio"] * a1}, cubic, readings


def quad_fit(folder):
    """eta, r_if, f_if and drop from the small run, b3 and the checks from the two-tones."""
    small = block_table(folder, "quad_small", [F_IF, F_POLE - F_LO, F_LO])
    time, current, output = small["time"], drain(small), spectrum.if_signal(small)
    gains = [spectrum.tone(time, output, rf - F_LO) / spectrum.tone(time, current, rf)
             for rf in (F_RF, F_POLE)]
    f_if = fit.if_pole(F_IF, F_POLE - F_LO, gains[1] / gains[0])
    drop = float(np.mean(small["v(vdda)"] - (small["v(if_p)"] + small["v(if_n)"]) / 2))
    per_side = float(np.mean(small["i(vid_p)"] + small["i(vid_n)"]) / 2)
    r_if = fit.if_resistance(drop, per_side)
    # v_if = (eta r_if / 2) (2 / pi) i at the IF, through the pole
    eta = gains[0] / fit.pole_gain(F_IF, f_if) * math.pi / r_if

    readings = []
    for name in ("quad_low", "quad_high"):
        column = block_table(folder, name, TWO_TONE_GRID)
        readings.append(fit.block_reading(column["time"], drain(column), spectrum.if_signal(column),
                                          (F_RF, F_WIDE), (F_IF, F_WIDE - F_LO),
                                          weight=lambda frequency: fit.pole_gain(frequency, f_if)))
    cubic = fit.block_cubic(*readings)
    parameters = {"eta": fit.positive("eta", eta), "b3": cubic["ratio"], "r_if": r_if, "f_if": f_if,
                  "drop_if": fit.positive("IF drop", drop)}
    return parameters, cubic, readings, per_side


def leakage_fit(folder):
    """The mismatch-free leakage and the worst sample's part beside it."""
    columns = {}
    for name in ("leak_free", "leak_worst"):
        table = spectrum.load(os.path.join(folder, f"{name}.txt"), ["v(if_p)", "v(if_n)"])
        columns[name] = spectrum.trimmed(table, [F_IF, F_LO])
    free = fit.leakage_phasor(columns["leak_free"])
    worst = fit.leakage_phasor(columns["leak_worst"])
    mismatch, mismatch_phase = fit.mismatch_leakage(worst, free)
    carriers = {name: spectrum.tone(column["time"], spectrum.if_signal(column), F_IF)
                for name, column in columns.items()}
    parameters = {"leak": abs(free), "leak_phase": math.atan2(free.imag, free.real),
                  "leak_mismatch": mismatch, "leak_mismatch_phase": mismatch_phase,
                  "lo_peak": fit.emf(LO_DBM) / 2}
    info = {"leak_free_dbc": spectrum.db(abs(free) / carriers["leak_free"]),
            "leak_worst_dbc": spectrum.db(abs(worst) / carriers["leak_worst"])}
    return parameters, info


def detector_fit(folder):
    table = spectrum.load(os.path.join(folder, "detector.txt"),
                          ["v(if_p)", "v(if_n)", "v(det_p)", "v(det_n)"])
    time = table["time"]
    square = spectrum.if_signal(table) ** 2
    output = table["v(det_p)"] - table["v(det_n)"]
    squares = [fit.window_mean(time, square, end - DETECTOR_LEVEL, end) for end in DETECTOR_ENDS]
    outputs = [fit.window_mean(time, output, end - DETECTOR_LEVEL, end) for end in DETECTOR_ENDS]
    k_det, offset, residual = fit.detector_law(squares, outputs)
    tau = fit.settling(time, output, DETECTOR_STEP, outputs[0], outputs[1])
    return {"k_det": k_det, "det_offset": offset, "tau_det": tau}, residual


def macro_gain(folder, name):
    """Whole-macro conversion gain from a conversion deck's table."""
    table = spectrum.load(os.path.join(folder, f"{name}.txt"), [name.lower() for name in CONVERSION_VECTORS])
    return spectrum.conversion(table)["cg_db"]


# ----------------------------------------------------------------------------
# Checks of the fit
# ----------------------------------------------------------------------------
def level_name(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


def fit_checks(blocks):
    """The figures that show a block outside the fit's assumptions.

    slope_error is the largest distance of a block's IM3 slope from 3 dB per
    dB, sign_conflicts the products and gain moves that vote against each
    block's cubic sign, floor_margin_db the least distance of a product over
    its floor.
    """
    return {
        "fit_slope_error": max(abs(cubic["slope"] - 3) for cubic, _ in blocks.values()),
        "fit_sign_conflicts": sum(cubic["conflicts"] for cubic, _ in blocks.values()),
        "fit_floor_margin_db": min(cubic["floor_margin_db"] for cubic, _ in blocks.values()),
    }


def block_figures(blocks):
    figures = {}
    for label, (cubic, readings) in blocks.items():
        figures[f"{label}_slope"] = cubic["slope"]
        figures[f"{label}_phase_deg"] = cubic["phase_deg"]
        figures[f"{label}_conflicts"] = cubic["conflicts"]
        for level, reading in zip(TWO_TONE_LEVELS, readings):
            name = level_name(level)
            figures[f"{label}_im3_{name}_dbc"] = reading["im3_dbc"]
            figures[f"{label}_floor_{name}_dbc"] = reading["floor_dbc"]
            figures[f"{label}_phase_{name}_lower_deg"] = reading["rotations"][0]
            figures[f"{label}_phase_{name}_upper_deg"] = reading["rotations"][1]
    return figures


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def model_figures(folder, simulator):
    def column(name, frequencies):
        table = spectrum.load(os.path.join(folder, f"model_{simulator}_{name}.txt"), ["if_diff"])
        return spectrum.trimmed(table, frequencies)

    narrow_if = F_NARROW - F_LO
    spacing = narrow_if - F_IF
    check = column("check", [F_IF, F_RF, F_LO])
    high = column("high", [F_IF, F_RF, F_LO])
    floor = column("floor", [F_IF, spacing, F_LO])
    narrow = column("narrow", [F_IF, narrow_if, spacing])
    cg = spectrum.db(spectrum.tone(check["time"], check["if_diff"], F_IF) / (fit.emf(CHECK) / 2))
    cg_high = spectrum.db(spectrum.tone(high["time"], high["if_diff"], F_IF) / (fit.emf(HIGH) / 2))
    im3 = spectrum.intermodulation(narrow["time"], narrow["if_diff"], F_IF, narrow_if)
    floor_dbc = spectrum.floor_dbc(floor["time"], floor["if_diff"], F_IF,
                                   [F_IF - spacing, narrow_if, narrow_if + spacing])
    return {"cg_db": cg, "compression_db": cg_high - cg, "im3_dbc": im3, "iip3_dbm": CHECK - im3 / 2,
            "floor_dbc": floor_dbc,
            "floor_margin_db": spectrum.im3_at_limit(CHECK) - floor_dbc}


def disagreement(results):
    """Largest difference of the two simulators in any figure but the floors, which are rounding."""
    first, second = (results[simulator] for simulator in SIMULATORS)
    return max(abs(first[name] - second[name]) for name in first if "floor" not in name)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"environment lacks {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    return (os.path.abspath(os.environ["SIGNOFF_DIR"]), os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            os.path.abspath(os.environ["SIGNOFF_NETLIST"]), vdd)


def spice_job(name, deck):
    return (name, ["ngspice", "-b", deck], decks.ngspice_failed)


def bench():
    folder, header, netlist, vdd = environment()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(decks.spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))
    mismatch = os.path.join(folder, "header_mismatch.spice")
    with open(mismatch, "w") as handle:
        handle.write(mismatch_header(open(header).read(), WORST_FEEDTHROUGH_SEED))
    probed = os.path.join(folder, "core_probed.spice")
    try:
        text = core_netlist.probed_core(open(netlist).read())
    except core_netlist.NetlistError as error:
        raise MeasureError(str(error))
    with open(probed, "w") as handle:
        handle.write(text)
    cells = [netlist, probed]

    # Block, macro and detector runs, longest first, with the model builds
    # behind them. The quad runs follow, at the currents that the
    # transconductor gave.
    jobs = [spice_job(name, write_deck(folder, name, BLOCK_TEMPLATE, header, cells, settings))
            for name, settings in transconductor_runs().items()]
    jobs += [spice_job("macro_check", write_deck(folder, "macro_check", CONVERSION_DECK, header, [netlist])),
             spice_job("macro_high", write_deck(folder, "macro_high", CONVERSION_DECK, header, [netlist],
                                                level=HIGH)),
             spice_job("leak_free", write_deck(folder, "leak_free", FEEDTHROUGH_DECK, header, [netlist])),
             spice_job("leak_worst", write_deck(folder, "leak_worst", FEEDTHROUGH_DECK, mismatch,
                                                [netlist])),
             spice_job("detector", write_deck(folder, "detector", DETECTOR_TEMPLATE, header, [netlist]))]
    jobs += [(f"build_{simulator}", command, build_failed)
             for simulator, command in model_builds(folder).items()]
    run_jobs(jobs, folder)
    currents = tone_currents(folder)
    run_jobs([spice_job(name, write_deck(folder, name, BLOCK_TEMPLATE, header, cells, settings))
              for name, settings in quad_runs(currents).items()], folder)

    # fit
    gm_parameters, gm_cubic, gm_readings = transconductor_fit(folder)
    quad_parameters, quad_cubic, quad_readings, per_side = quad_fit(folder)
    leak_parameters, leak_info = leakage_fit(folder)
    detector, residual = detector_fit(folder)
    parameters = dict(gm_parameters, **quad_parameters, **leak_parameters, **detector,
                      f_lo=F_LO, cmp_offset=0.0)
    parameter_file = os.path.join(folder, "model_params.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    fit.write_parameters(parameter_file, parameters,
                         header=[f"downmixer_model parameters, corner {corner}, vdda {vdd:g} V",
                                 "written by benches/model.py from block runs on the netlist that "
                                 "signoff gave"])

    # model runs
    jobs = []
    for simulator in SIMULATORS:
        for name, stimulus in model_stimuli(vdd, parameters["lo_peak"]).items():
            table = os.path.join(folder, f"model_{simulator}_{name}.txt")
            command = model_command(folder, simulator, parameter_file, table, stimulus)
            jobs.append((f"model_{simulator}_{name}", command, model_failed))
    run_jobs(jobs, folder)
    results = {simulator: model_figures(folder, simulator) for simulator in SIMULATORS}

    blocks = {"gm": (gm_cubic, gm_readings), "quad": (quad_cubic, quad_readings)}
    macro = {"cg_tran_db": macro_gain(folder, "macro_check")}
    macro["compression_tran_db"] = macro_gain(folder, "macro_high") - macro["cg_tran_db"]
    info = dict(macro, **leak_info, **fit_checks(blocks), **block_figures(blocks),
                gm_k1_ms=1e3 * gm_cubic["k1"], quad_k1_ohm=quad_cubic["k1"], core_ma=1e3 * per_side,
                det_fit_rms_mv=1e3 * residual,
                **{f"tone_{name}_ma": 1e3 * value for name, value in currents.items()})
    return parameters, info, results


def report(parameters, info, results):
    errors = {simulator: abs(values["cg_db"] - info["cg_tran_db"]) for simulator, values in results.items()}
    worst = max(errors, key=errors.get)
    figures = {
        "iip3_dbm": min(values["iip3_dbm"] for values in results.values()),
        "cg_error_db": errors[worst],
        "cg_tran_db": info["cg_tran_db"],
        "cg_model_db": results[worst]["cg_db"],
        "compression_tran_db": info["compression_tran_db"],
        "compression_model_db": results[worst]["compression_db"],
        "compression_error_db": max(abs(values["compression_db"] - info["compression_tran_db"])
                                    for values in results.values()),
        "floor_margin_db": min(values["floor_margin_db"] for values in results.values()),
    }
    for simulator, values in results.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{simulator}_{unit}"] = value
    figures.update({name: value for name, value in info.items() if name not in figures})
    figures.update({
        "hin": parameters["hin"],
        "a1_ms": 1e3 * parameters["a1"],
        "a3_ms_per_v2": 1e3 * parameters["a3"],
        "eta": parameters["eta"],
        "b3_per_a2": parameters["b3"],
        "r_if_ohm": parameters["r_if"],
        "f_if_mhz": 1e-6 * parameters["f_if"],
        "drop_if_mv": 1e3 * parameters["drop_if"],
        "leak_uv": 1e6 * parameters["leak"],
        "leak_phase_deg": math.degrees(parameters["leak_phase"]),
        "leak_mismatch_uv": 1e6 * parameters["leak_mismatch"],
        "leak_mismatch_phase_deg": math.degrees(parameters["leak_mismatch_phase"]),
        "lo_peak_mv": 1e3 * parameters["lo_peak"],
        "k_det_per_v": parameters["k_det"],
        "det_offset_mv": 1e3 * parameters["det_offset"],
        "tau_det_ns": 1e9 * parameters["tau_det"],
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    start = clock.time()
    try:
        parameters, info, results = bench()
        figures = report(parameters, info, results)
        spread = disagreement(results)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = clock.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Both simulators run the same equations on the same step, so any
    # difference beyond rounding is a fault of one of them.
    if spread > AGREEMENT_DB:
        print(f"model: Icarus and Verilator differ by {spread:.3g} dB, more than {AGREEMENT_DB} dB",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
