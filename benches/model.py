#!/usr/bin/env python3
# ============================================================================
# model.py   model fit at one corner, and model against transistors
# ============================================================================
"""Fits the real-number model to transistor runs at one corner, runs it in
Icarus and Verilator, and prints its IIP3 and its gain error."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "measure"))
sys.path.insert(0, HERE)
import im3  # noqa: E402
import model_fit as fit  # noqa: E402
import spectrum  # noqa: E402
from spectrum import MeasureError  # noqa: E402

ROOT = os.path.dirname(HERE)

PARALLEL     = 3
AGREEMENT_DB = 0.01
IF_FLOOR     = 1e-6

# Levels in dBm: single tones, the gain check and the fit's two-tone
LOW, HIGH, CHECK = -40, -10, -30
TWO_TONE_LEVELS  = (-28, -20)
LEAKAGE_LEVEL    = -20
F_NARROW = 5.201e9
F_WIDE   = 5.220e9
F_WIDE_IF = F_WIDE - spectrum.F_LO

# Lead-in and window of each transistor run, in ns. The IF amplitude drifts
# for about 100 ns after the sources start, and the drift lands in the bins
# next to a tone, so every window that a product is read from starts at
# 100 ns. Single-tone amplitudes are settled within 0.05 % from 60 ns.
PRODUCT_LEAD_NS = 100
PRODUCT_SPAN_NS = 50
TONE_LEAD_NS    = 60
TONE_SPAN_NS    = 20

# The specification's IIP3 limit, against which each floor is held
IIP3_LIMIT_DBM = -3

# A floor 18 dB under a product (the least at the three corners, ff_hot at
# -28 dBm) moves its reading by at most 1.2 dB, so two readings 8 dB apart
# move the slope by at most 0.3. A reading that sits on its floor rises
# 1 dB per dB.
SLOPE_TOLERANCE = 0.4

# A memoryless cubic puts IM3 at 0 or 180 degrees. The settled two-tone
# at ss_cold reads its products 55 degrees from 180 at both levels, so the
# transistors have memory at the 20 MHz envelope, and a sign is taken
# within 75 degrees of either.
SIGN_MARGIN_DEG = 15

# Seed of the worst LO feedthrough sample: sample 4 of
# signoff sim signoff/downmixer.toml feedthrough --corner tt --samples 16
WORST_FEEDTHROUGH_SEED = 4

MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                     "cornerHBT.lib")

MODEL_SOURCES = ["model/model_tb.sv", "model/downmixer_model.sv", "rtl/sequencer.sv"]
SIMULATORS    = ("icarus", "verilator")

RECEIVE_TEMPLATE  = "benches/model_receive.sp"
DETECTOR_TEMPLATE = "benches/model_detector.sp"

# Detector envelope steps, from model_detector.sp
DETECTOR_STEP  = 200e-9
DETECTOR_LEVEL = 50e-9
DETECTOR_ENDS  = (200e-9, 400e-9, 600e-9, 800e-9)

RECEIVE_VECTORS = ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(xdut.xanalog.rf_gp)",
                   "v(xdut.xanalog.rf_gn)", "v(xdut.xanalog.src_p)", "v(xdut.xanalog.src_n)",
                   "v(coil_ohm)", "v(emf_ref)", "v(lo_src_p)", "v(lo_src_n)", "v(vdda)", "v(vddd)"]


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def receive(prf, lead_ns, span_ns, prf2=-300, frf2=F_WIDE):
    return RECEIVE_TEMPLATE, {"PRF": f"{prf:g}", "PRF2": f"{prf2:g}", "FRF2": f"{frf2:.6g}",
                              "START": f"{lead_ns:g}n", "STOP": f"{lead_ns + span_ns:g}n"}


def two_tone_run(level):
    return receive(level, PRODUCT_LEAD_NS, PRODUCT_SPAN_NS, prf2=level)


# Longest first, so the pool ends together. leak_worst runs on the
# mismatch models at the worst feedthrough sample's seed.
TRANSISTOR_RUNS = {
    "two_tone_low":  two_tone_run(TWO_TONE_LEVELS[0]),
    "two_tone_high": two_tone_run(TWO_TONE_LEVELS[1]),
    "check":         receive(CHECK, PRODUCT_LEAD_NS, PRODUCT_SPAN_NS),
    "low":           receive(LOW, TONE_LEAD_NS, TONE_SPAN_NS),
    "high":          receive(HIGH, TONE_LEAD_NS, TONE_SPAN_NS),
    "rf_off":        receive(-300, TONE_LEAD_NS, TONE_SPAN_NS),
    "leak_worst":    receive(LEAKAGE_LEVEL, TONE_LEAD_NS, TONE_SPAN_NS),
    "detector":      (DETECTOR_TEMPLATE, {}),
}
MISMATCH_RUNS = ("leak_worst",)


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


def fill(template, settings, table):
    text = open(os.path.join(ROOT, template)).read()
    for key, value in dict(settings, TABLE=table).items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def write_deck(folder, name, template, settings, header, netlist):
    """The filled template with the corner's header and cells after its title."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(fill(template, settings, f"{name}.txt"))
    title, body = im3.expand(deck, ROOT).split("\n", 1)
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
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
    rf = fit.emf(CHECK) / 2
    common = {"vdd": f"{vdd:.6g}", "lo_amp": f"{lo_amplitude:.9g}", "lo_freq": f"{spectrum.F_LO:.9g}",
              "start_ns": "20"}
    stimuli = {
        "check":  dict(common, rf_amp=f"{rf:.9g}", rf_freq=f"{spectrum.F_RF:.9g}", stop_ns="60"),
        "floor":  dict(common, rf_amp=f"{rf:.9g}", rf_freq=f"{spectrum.F_RF:.9g}", stop_ns="1020"),
        "narrow": dict(common, rf_amp=f"{rf:.9g}", rf_freq=f"{spectrum.F_RF:.9g}",
                       rf2_amp=f"{rf:.9g}", rf2_freq=f"{F_NARROW:.9g}", stop_ns="1020"),
    }
    for label, level in zip(("low", "high"), TWO_TONE_LEVELS):
        tone = fit.emf(level) / 2
        stimuli[f"wide_{label}"] = dict(common, rf_amp=f"{tone:.9g}", rf_freq=f"{spectrum.F_RF:.9g}",
                                        rf2_amp=f"{tone:.9g}", rf2_freq=f"{F_WIDE:.9g}", stop_ns="70")
    return stimuli


def build_failed(status, log):
    return status != 0


def model_failed(status, log):
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    return status != 0 or re.search(r"fatal|error", text, re.IGNORECASE)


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
# Transistor figures and fit
# ----------------------------------------------------------------------------
def receive_table(folder, name, frequencies):
    table = spectrum.load(os.path.join(folder, f"{name}.txt"), RECEIVE_VECTORS)
    return spectrum.trimmed(table, frequencies)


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
    return {"k_det": k_det, "det_offset": offset, "tau_det": tau}, residual, outputs


def level_name(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


def two_tone_readings(folder, floor_reference):
    """IM3, its floor and the products' phases at each level of the settled two-tone."""
    readings = []
    for name, level in zip(("two_tone_low", "two_tone_high"), TWO_TONE_LEVELS):
        table = receive_table(folder, name, [spectrum.F_IF, F_WIDE_IF, F_WIDE_IF - spectrum.F_IF,
                                             spectrum.F_LO])
        signal = spectrum.if_signal(table)
        im3, _ = fit.two_tone(table["time"], signal, spectrum.F_IF, F_WIDE_IF, level)
        spacing = F_WIDE_IF - spectrum.F_IF
        side = fit.floor_dbc(table["time"], signal, spectrum.F_IF,
                             [spectrum.F_IF - 2 * spacing, F_WIDE_IF + 2 * spacing])
        readings.append({"level": level, "im3": im3, "side": side,
                         "floor": fit.floor_at(level, floor_reference, CHECK),
                         "rotations": fit.im3_rotations(table["time"], signal, spectrum.F_IF, F_WIDE_IF)})
    return readings


def transistor_fit(folder, netlist_text, cap_scale=1.0):
    single = [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO]
    low = receive_table(folder, "low", single)
    high = receive_table(folder, "high", single)
    check = receive_table(folder, "check", single + [F_WIDE_IF - spectrum.F_IF])
    off = receive_table(folder, "rf_off", [spectrum.F_LO])
    worst = receive_table(folder, "leak_worst", single)

    hin = fit.gate_gain(low)
    current = fit.core_current(off)
    drop = fit.if_drop(off)
    r_if = fit.if_resistance(drop, current)
    shunt = cap_scale * fit.if_shunt_capacitance(netlist_text)
    f_if = fit.if_pole(r_if, shunt)

    gates = [hin * fit.source_amplitude(table) for table in (low, high)]
    amplitudes = [fit.if_amplitude(table) for table in (low, high)]
    if min(amplitudes) < IF_FLOOR:
        raise MeasureError(f"IF of {1e6 * min(amplitudes):.3g} uV is no converted tone")
    currents = [fit.if_current(amplitude, r_if, f_if) for amplitude in amplitudes]

    # settled two-tone
    spacing = F_WIDE_IF - spectrum.F_IF
    floor_check = fit.floor_dbc(check["time"], spectrum.if_signal(check), spectrum.F_IF,
                                [spectrum.F_IF - spacing, F_WIDE_IF, F_WIDE_IF + spacing])
    readings = two_tone_readings(folder, floor_check)
    for reading in readings:
        print(f"model: two-tone at {reading['level']:g} dBm, IM3 {reading['im3']:.2f} dBc over a floor of "
              f"{reading['floor']:.2f} dBc, products at {reading['rotations'][0]:.0f} and "
              f"{reading['rotations'][1]:.0f} degrees", file=sys.stderr)
    iip3_fit, slope = fit.settled_iip3([reading["level"] for reading in readings],
                                       [reading["im3"] for reading in readings],
                                       [reading["floor"] for reading in readings],
                                       IIP3_LIMIT_DBM, SLOPE_TOLERANCE)
    sign = fit.cubic_sign([rotation for reading in readings for rotation in reading["rotations"]],
                          SIGN_MARGIN_DEG)
    compressive = currents[1] / gates[1] < currents[0] / gates[0]
    if compressive != (sign < 0):
        raise MeasureError(f"the two-tone gives an {'expanding' if sign > 0 else 'compressing'} cubic "
                           f"while a single tone {'compresses' if compressive else 'expands'}")

    # cubic at the check level
    im3_check = 2 * (CHECK - iip3_fit)
    a1, a3 = fit.cubic_from_two_tone(gates[0], currents[0], hin * fit.emf(CHECK) / 2, im3_check,
                                     compressive)
    a1_compression, a3_compression = fit.polynomial(gates, currents)

    # leakage, mismatch-free and worst sample
    free, lo_peak = fit.leakage_phasor(off)
    worst_leak, _ = fit.leakage_phasor(worst)
    mismatch, mismatch_phase = fit.mismatch_leakage(worst_leak, free)
    carrier = fit.if_amplitude(worst)
    if carrier < IF_FLOOR:
        raise MeasureError("the worst-sample run has no converted tone")
    detector, residual, outputs = detector_fit(folder)

    parameters = {"hin": hin, "a1": a1, "a2": 0.0, "a3": a3, "r_if": r_if, "f_if": f_if,
                  "drop_if": drop, "f_lo": spectrum.F_LO, "leak": abs(free),
                  "leak_phase": math.atan2(free.imag, free.real), "leak_mismatch": mismatch,
                  "leak_mismatch_phase": mismatch_phase, "lo_peak": lo_peak, "cmp_offset": 0.0,
                  **detector}

    # The cubic that gives the transistors' IM3 at -30 dBm per tone would
    # compress a single tone 10 dB higher by 100 times that IM3 ratio.
    cubic_share = 100 * 10 ** (im3_check / 20)
    if cubic_share >= 1:
        raise MeasureError(f"IM3 of {im3_check:.1f} dBc at {CHECK} dBm per tone is beyond a cubic")
    info = {
        "cg_tran_db": fit.conversion_gain(check),
        "cg_tran_m40_db": fit.conversion_gain(low),
        "cg_tran_m10_db": fit.conversion_gain(high),
        "compression_tran_db": fit.conversion_gain(high) - fit.conversion_gain(low),
        "compression_model_db": 20 * math.log10(
            (1 + 3 / 16 * a3 / a1 * gates[1] ** 2) / (1 + 3 / 16 * a3 / a1 * gates[0] ** 2)),
        "a3_compression_ms_per_v2": 1e3 * a3_compression,
        "iip3_compression_dbm": CHECK - fit.cubic_im3(a1_compression, a3_compression,
                                                      hin * fit.emf(CHECK) / 2) / 2,
        "compression_im3_db": 20 * math.log10(1 - cubic_share),
        "im3_floor_m30_dbc": floor_check,
    }
    for reading in readings:
        name = level_name(reading["level"])
        info[f"im3_tran_{name}_dbc"] = reading["im3"]
        info[f"im3_floor_{name}_dbc"] = reading["floor"]
        info[f"im3_floor_at_limit_{name}_dbc"] = 2 * (reading["level"] - IIP3_LIMIT_DBM) - 10
        info[f"im3_side_{name}_dbc"] = reading["side"]
        info[f"iip3_tran_{name}_dbm"] = reading["level"] - reading["im3"] / 2
        info[f"im3_phase_{name}_lower_deg"] = reading["rotations"][0]
        info[f"im3_phase_{name}_upper_deg"] = reading["rotations"][1]
    info.update({
        "im3_slope": slope,
        "iip3_wide_tran_dbm": iip3_fit,
        "leak_free_dbc": spectrum.db(abs(free) / carrier),
        "leak_worst_dbc": spectrum.db(abs(worst_leak) / carrier),
        "leak_worst_uv": 1e6 * abs(worst_leak),
        "core_ma": 1e3 * current,
        "rl_ohm": drop / current,
        "c_if_shunt_ff": 1e15 * shunt,
        "det_fit_rms_mv": 1e3 * residual,
        **{f"det_{level}mv_mv": 1e3 * value for level, value in zip((0, 10, 20, 30), outputs)},
    })
    return parameters, info


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def model_figures(folder, simulator):
    def column(name, frequencies):
        table = spectrum.load(os.path.join(folder, f"model_{simulator}_{name}.txt"), ["if_diff"])
        return spectrum.trimmed(table, frequencies)

    narrow_if = F_NARROW - spectrum.F_LO
    narrow_spacing = narrow_if - spectrum.F_IF
    check = column("check", [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO])
    floor = column("floor", [spectrum.F_IF, narrow_spacing, spectrum.F_LO])
    narrow = column("narrow", [spectrum.F_IF, narrow_if, narrow_spacing])
    if_tone = spectrum.tone(check["time"], check["if_diff"], spectrum.F_IF)
    im3_narrow, iip3_narrow = fit.two_tone(narrow["time"], narrow["if_diff"], spectrum.F_IF, narrow_if,
                                           CHECK)
    floor_dbc = fit.floor_dbc(floor["time"], floor["if_diff"], spectrum.F_IF,
                              [spectrum.F_IF - narrow_spacing, narrow_if, narrow_if + narrow_spacing])
    at_limit = 2 * (CHECK - IIP3_LIMIT_DBM)
    if floor_dbc > at_limit - 10:
        raise MeasureError(f"{simulator}: model floor of {floor_dbc:.1f} dBc is not 10 dB under the "
                           f"{at_limit:.1f} dBc of an IIP3 at {IIP3_LIMIT_DBM} dBm")
    figures = {"cg_db": spectrum.db(if_tone / (fit.emf(CHECK) / 2)),
               "im3_dbc": im3_narrow, "iip3_dbm": iip3_narrow, "im3_floor_dbc": floor_dbc}
    for label, level in zip(("low", "high"), TWO_TONE_LEVELS):
        wide = column(f"wide_{label}", [spectrum.F_IF, F_WIDE_IF, F_WIDE_IF - spectrum.F_IF])
        figures[f"im3_wide_{level_name(level)}_dbc"] = fit.two_tone(
            wide["time"], wide["if_diff"], spectrum.F_IF, F_WIDE_IF, level)[0]
    return figures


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


def bench():
    folder, header, netlist, vdd = environment()
    netlist_text = open(netlist).read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(im3.spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), ROOT))

    mismatch = os.path.join(folder, "header_mismatch.spice")
    with open(mismatch, "w") as handle:
        handle.write(mismatch_header(open(header).read(), WORST_FEEDTHROUGH_SEED))

    # transistor runs, with the model builds behind them
    jobs = []
    for name, (template, settings) in TRANSISTOR_RUNS.items():
        models = mismatch if name in MISMATCH_RUNS else header
        deck = write_deck(folder, name, template, settings, models, netlist)
        jobs.append((name, ["ngspice", "-b", deck], im3.ngspice_failed))
    for simulator, command in model_builds(folder).items():
        jobs.append((f"build_{simulator}", command, build_failed))
    run_jobs(jobs, folder)

    # fit
    parameters, info = transistor_fit(folder, netlist_text, fit.cap_corner(open(header).read()))
    parameter_file = os.path.join(folder, "model_params.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    fit.write_parameters(parameter_file, parameters,
                         header=[f"downmixer_model parameters, corner {corner}, vdda {vdd:g} V",
                                 "fitted by benches/model.py on the netlist that signoff gave"])

    # model runs
    jobs = []
    for simulator in SIMULATORS:
        for name, stimulus in model_stimuli(vdd, parameters["lo_peak"]).items():
            table = os.path.join(folder, f"model_{simulator}_{name}.txt")
            command = model_command(folder, simulator, parameter_file, table, stimulus)
            jobs.append((f"model_{simulator}_{name}", command, model_failed))
    run_jobs(jobs, folder)
    results = {simulator: model_figures(folder, simulator) for simulator in SIMULATORS}
    return parameters, info, results


def report(parameters, info, results):
    errors = {simulator: abs(values["cg_db"] - info["cg_tran_db"]) for simulator, values in results.items()}
    worst = max(errors, key=errors.get)
    figures = {
        "iip3_dbm": min(values["iip3_dbm"] for values in results.values()),
        "cg_error_db": errors[worst],
        "cg_tran_db": info["cg_tran_db"],
        "cg_model_db": results[worst]["cg_db"],
    }
    for simulator, values in results.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{simulator}_{unit}"] = value
    figures.update({name: value for name, value in info.items() if name != "cg_tran_db"})
    figures.update({
        "hin": parameters["hin"],
        "a1_ms": 1e3 * parameters["a1"],
        "a3_ms_per_v2": 1e3 * parameters["a3"],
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
