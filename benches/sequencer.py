#!/usr/bin/env python3
# ============================================================================
# sequencer.py   logic bench of the sequencer in Icarus and Verilator
# ============================================================================
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import sequencer_log  # noqa: E402
from sequencer_log import LogError  # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN  = ["model/downmixer_model.sv", "rtl/sequencer.sv"]
PARAMS  = "tests/cases/model_params_logic.txt"


def source(path):
    return os.path.join(ROOT, path)


def run(folder, name, command, env=None):
    """Runs one tool into NAME.log in the run folder and returns the log."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=env)
        except OSError as error:
            raise LogError(f"{name}: {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        raise LogError(f"{name}: {command[0]} exit {result.returncode}, see {log}")
    return sequencer_log.read(log)


# ----------------------------------------------------------------------------
# Icarus: self-checking testbench, reset test from an unknown start
# ----------------------------------------------------------------------------
def icarus(folder, top):
    sources = [source(f"tb/{top}.sv")] + [source(path) for path in DESIGN]
    run(folder, f"{top}_icarus_build",
        ["iverilog", "-g2012", "-I", source("tb"), "-s", top, "-o", f"{top}.vvp"] + sources)
    return run(folder, f"{top}_icarus",
               ["vvp", "-n", f"{top}.vvp", f"+model_params={source(PARAMS)}"])


# ----------------------------------------------------------------------------
# Verilator: reset test from an all-zero start
# ----------------------------------------------------------------------------
# One build job on one core. MAKEFLAGS from a parent make would otherwise
# reach Verilator's own make.
def verilator(folder, top):
    sources = [source(f"tb/{top}.sv")] + [source(path) for path in DESIGN]
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
    run(folder, f"{top}_verilator_build",
        ["verilator", "--binary", "--timing", "--build-jobs", "1", f"-I{source('tb')}", "--top-module", top,
         "-Mdir", "verilator"] + sources, env=env)
    return run(folder, f"{top}_verilator",
               [os.path.join("verilator", f"V{top}"), f"+model_params={source(PARAMS)}",
                "+zero_start", "+verilator+rand+reset+0"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        bench = icarus(folder, "sequencer_tb")
        failures = sequencer_log.checked_count(bench, "failures")

        reset_x = icarus(folder, "sequencer_reset_tb")
        unknown = sequencer_log.checked_count(reset_x, "unknown_outputs")

        reset_zero = verilator(folder, "sequencer_reset_tb")
        unknown += sequencer_log.checked_count(reset_zero, "unknown_outputs")
    except LogError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    for label, text in (("Icarus testbench", bench), ("Icarus reset test", reset_x),
                        ("Verilator reset test", reset_zero)):
        for line in sequencer_log.misses(text):
            print(f"{label}: {line}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
