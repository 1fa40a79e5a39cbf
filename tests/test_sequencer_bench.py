# ============================================================================
# test_sequencer_bench.py   counts and failures of the sequencer bench
# ============================================================================
import importlib.util
import os
import stat

import pytest

import sequencer_log
from sequencer_log import LogError

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "sequencer.py")


def case(name):
    return sequencer_log.read(os.path.join(CASES, name))


def load_bench():
    spec = importlib.util.spec_from_file_location("sequencer_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# The clean and fault logs are the Icarus testbench on the design and under
# tests/faults/off_strobe_bias_on.patch. The missed reset logs come from
# scratch copies of the RTL: pass and done left out of the reset (Icarus),
# and gm_en stored directly with a reset value of 1 (Verilator).
def test_clean_testbench():
    assert sequencer_log.checked_count(case("sequencer_tb_clean.log"), "failures") == 0


def test_fault_testbench():
    text = case("sequencer_tb_fault.log")
    assert sequencer_log.checked_count(text, "failures") == 28
    assert all("MISS at" in line for line in sequencer_log.misses(text))


@pytest.mark.parametrize("name, count", [
    ("sequencer_reset_icarus.log", 0),
    ("sequencer_reset_verilator.log", 0),
    ("sequencer_reset_icarus_missed.log", 3),
    ("sequencer_reset_verilator_missed.log", 1),
])
def test_reset_logs(name, count):
    assert sequencer_log.checked_count(case(name), "unknown_outputs") == count


def test_count_from_its_own_line_in_both_orders():
    lines = case("sequencer_neighbours.log").splitlines()
    assert sequencer_log.figure("\n".join(lines), "failures") == 1
    assert sequencer_log.figure("\n".join(reversed(lines)), "failures") == 1
    assert sequencer_log.figure("\n".join(lines), "off_failures") == 7


def test_name_of_the_other_bench_is_not_taken():
    with pytest.raises(LogError, match="no failures line"):
        sequencer_log.figure(case("sequencer_reset_icarus_missed.log"), "failures")


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("sequencer_garbled.log", "unreadable failures line"),
    ("sequencer_truncated.log", "no failures line"),
    ("sequencer_twice.log", "printed 2 times"),
    ("sequencer_unlisted_miss.log", "1 MISS lines"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(LogError, match=message):
        sequencer_log.checked_count(case(name), "failures")


@pytest.mark.parametrize("text", ["", "failures =", "failures = -1", "failures = 2.0", "failures = nan"])
def test_bad_counts_fail(text):
    with pytest.raises(LogError):
        sequencer_log.figure(text, "failures")


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="No such file"):
        sequencer_log.read(tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Bench runner
# ----------------------------------------------------------------------------
def fake_tool(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_failed_tool_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(LogError, match="exit 3"):
        bench.run(str(tmp_path), "step", ["sh", "-c", "echo failures = 0; exit 3"])


def test_absent_tool_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(LogError, match="nokit"):
        bench.run(str(tmp_path), "step", ["nokit"])


def test_bench_prints_no_figure_when_compile_fails(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "iverilog", "echo 'syntax error' ; exit 1")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_bench().main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "iverilog exit 1" in captured.err


def test_bench_prints_no_figure_when_a_count_is_missing(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "iverilog", "exit 0")
    fake_tool(tools, "vvp", "echo 'unknown_outputs = 0'")
    fake_tool(tools, "verilator", "exit 1")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_bench().main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no failures line" in captured.err


def test_bench_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_bench().main() == 1
    assert capsys.readouterr().out == ""
