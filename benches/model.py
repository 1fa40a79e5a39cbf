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

LOW, HIGH, CHECK, TWO_TONE = -40, -10, -30, -30
F_NARROW = 5.201e9
F_WIDE   = 5.220e9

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
def receive(prf, stop_ns, prf2=-300, frf2=F_WIDE):
    return RECEIVE_TEMPLATE, {"PRF": f"{prf:g}", "PRF2": f"{prf2:g}", "FRF2": f"{frf2:.6g}",
                              "STOP": f"{stop_ns:g}n"}


TRANSISTOR_RUNS = {
    "wide":     receive(TWO_TONE, 70, prf2=TWO_TONE),
    "low":      receive(LOW, 60),
    "high":     receive(HIGH, 60),
    "check":    receive(CHECK, 60),
    "detector": (DETECTOR_TEMPLATE, {}),
    "rf_off":   receive(-300, 40),
}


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


def ngspice_failed(status, log):
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    return status != 0 or not text or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE)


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
    tone = fit.emf(TWO_TONE) / 2
    common = {"vdd": f"{vdd:.6g}", "lo_amp": f"{lo_amplitude:.9g}", "lo_freq": f"{spectrum.F_LO:.9g}",
              "start_ns": "20"}
    return {
        "check":  dict(common, rf_amp=f"{rf:.9g}", rf_freq=f"{spectrum.F_RF:.9g}", stop_ns="60"),
        "narrow": dict(common, rf_amp=f"{tone:.9g}", rf_freq=f"{spectrum.F_RF:.9g}",
                       rf2_amp=f"{tone:.9g}", rf2_freq=f"{F_NARROW:.9g}", stop_ns="1020"),
        "wide":   dict(common, rf_amp=f"{tone:.9g}", rf_freq=f"{spectrum.F_RF:.9g}",
                       rf2_amp=f"{tone:.9g}", rf2_freq=f"{F_WIDE:.9g}", stop_ns="70"),
    }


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


def transistor_fit(folder, netlist_text, cap_scale=1.0):
    low = receive_table(folder, "low", [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO])
    high = receive_table(folder, "high", [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO])
    check = receive_table(folder, "check", [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO])
    off = receive_table(folder, "rf_off", [spectrum.F_LO])
    wide = receive_table(folder, "wide", [spectrum.F_IF, F_WIDE - spectrum.F_LO, F_WIDE - spectrum.F_RF,
                                          spectrum.F_LO])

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
    im3_wide, iip3_wide = fit.two_tone(wide["time"], spectrum.if_signal(wide), spectrum.F_IF,
                                       F_WIDE - spectrum.F_LO, TWO_TONE)

    # Single-tone compression hardly shows the quad's IM3, and a cubic fitted
    # to it read 4.1 dB of IIP3 above the transistors at ss_cold. The cubic's
    # size therefore comes from the shortest two-tone, whose IM3 the
    # transistors show at or above that of the specification's tones, and
    # compression gives only its sign.
    compressive = currents[1] / gates[1] < currents[0] / gates[0]
    a1, a3 = fit.cubic_from_two_tone(gates[0], currents[0], hin * fit.emf(TWO_TONE) / 2,
                                     im3_wide, compressive)
    a1_compression, a3_compression = fit.polynomial(gates, currents)
    leak, leak_phase, lo_peak = fit.leakage(off)
    detector, residual, outputs = detector_fit(folder)

    parameters = {"hin": hin, "a1": a1, "a2": 0.0, "a3": a3, "r_if": r_if, "f_if": f_if,
                  "drop_if": drop, "f_lo": spectrum.F_LO, "leak": leak, "leak_phase": leak_phase,
                  "lo_peak": lo_peak, "cmp_offset": 0.0, **detector}

    # The cubic that gives the transistors' IM3 at -30 dBm per tone would
    # compress a single tone 10 dB higher by 100 times that IM3 ratio.
    cubic_share = 100 * 10 ** (im3_wide / 20)
    if cubic_share >= 1:
        raise MeasureError(f"IM3 of {im3_wide:.1f} dBc at 20 MHz spacing is beyond a cubic")
    info = {
        "cg_tran_db": fit.conversion_gain(check),
        "cg_tran_m40_db": fit.conversion_gain(low),
        "cg_tran_m10_db": fit.conversion_gain(high),
        "compression_tran_db": fit.conversion_gain(high) - fit.conversion_gain(low),
        "compression_model_db": 20 * math.log10(
            (1 + 3 / 16 * a3 / a1 * gates[1] ** 2) / (1 + 3 / 16 * a3 / a1 * gates[0] ** 2)),
        "a3_compression_ms_per_v2": 1e3 * a3_compression,
        "iip3_compression_dbm": TWO_TONE - fit.cubic_im3(a1_compression, a3_compression,
                                                         hin * fit.emf(TWO_TONE) / 2) / 2,
        "compression_im3_db": 20 * math.log10(1 - cubic_share),
        "im3_wide_tran_dbc": im3_wide,
        "iip3_wide_tran_dbm": iip3_wide,
        "core_ma": 1e3 * current,
        "rl_ohm": drop / current,
        "c_if_shunt_ff": 1e15 * shunt,
        "det_fit_rms_mv": 1e3 * residual,
        **{f"det_{level}mv_mv": 1e3 * value for level, value in zip((0, 10, 20, 30), outputs)},
    }
    return parameters, info


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def model_figures(folder, simulator):
    def column(name, frequencies):
        table = spectrum.load(os.path.join(folder, f"model_{simulator}_{name}.txt"), ["if_diff"])
        return spectrum.trimmed(table, frequencies)

    check = column("check", [spectrum.F_IF, spectrum.F_RF, spectrum.F_LO])
    narrow = column("narrow", [spectrum.F_IF, F_NARROW - spectrum.F_LO, F_NARROW - spectrum.F_RF])
    wide = column("wide", [spectrum.F_IF, F_WIDE - spectrum.F_LO, F_WIDE - spectrum.F_RF])
    if_tone = spectrum.tone(check["time"], check["if_diff"], spectrum.F_IF)
    im3_narrow, iip3_narrow = fit.two_tone(narrow["time"], narrow["if_diff"], spectrum.F_IF,
                                           F_NARROW - spectrum.F_LO, TWO_TONE)
    im3_wide, iip3_wide = fit.two_tone(wide["time"], wide["if_diff"], spectrum.F_IF,
                                       F_WIDE - spectrum.F_LO, TWO_TONE)
    return {"cg_db": spectrum.db(if_tone / (fit.emf(CHECK) / 2)),
            "im3_dbc": im3_narrow, "iip3_dbm": iip3_narrow,
            "im3_wide_dbc": im3_wide, "iip3_wide_dbm": iip3_wide}


def disagreement(results):
    first, second = (results[simulator] for simulator in SIMULATORS)
    return max(abs(first[name] - second[name]) for name in first)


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

    # transistor runs, with the model builds behind them
    jobs = []
    for name, (template, settings) in TRANSISTOR_RUNS.items():
        deck = write_deck(folder, name, template, settings, header, netlist)
        jobs.append((name, ["ngspice", "-b", deck], ngspice_failed))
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
        figures[f"cg_{simulator}_db"] = values["cg_db"]
        figures[f"im3_{simulator}_dbc"] = values["im3_dbc"]
        figures[f"iip3_{simulator}_dbm"] = values["iip3_dbm"]
        figures[f"im3_wide_{simulator}_dbc"] = values["im3_wide_dbc"]
        figures[f"iip3_wide_{simulator}_dbm"] = values["iip3_wide_dbm"]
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
