# ============================================================================
# test_startup.py   known-answer tests of the start-up figures
# ============================================================================
import math

import numpy as np
import pytest

import startup
from tables import write_table

DESIGN = 22.5e-6
FAST_END = 50e-9
SLOW_END = 1e-3


def ramp_columns(ramp_end=FAST_END, delay=0.2e-6, tau=0.3e-6, final=DESIGN, branch=1e-9):
    """A current that rises from delay after the ramp's end with time constant tau."""
    first = max(0.0, ramp_end - 10e-6)
    time = first + np.arange(0, ramp_end + 6e-6 - first + 1e-12, 5e-9)
    start = ramp_end + delay
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    ones = np.ones_like(time)
    return {
        "time": time,
        "iref": final * rise + 1e-12,
        "istart": branch * ones,
        "design_current": DESIGN * ones,
        "ramp_end": ramp_end * ones,
    }


def settle(delay, tau):
    """Microseconds from the ramp's end until within 5 %, by tau ln 20."""
    return (delay + tau * math.log(20)) * 1e6


def gate_wave(time, fall, rise, tau_off, tau_on, value=0.5):
    wave = np.full_like(time, value)
    off = (time >= fall) & (time < rise)
    wave[off] = value * np.exp(-(time[off] - fall) / tau_off)
    low = value * math.exp(-(rise - fall) / tau_off)
    on = time >= rise
    wave[on] = value + (low - value) * np.exp(-(time[on] - rise) / tau_on)
    return wave


def enable_columns(slow_side="p"):
    time = np.arange(0, 650e-9 + 1e-15, 0.1e-9)
    gm_en = np.where((time > 50e-9) & (time < 350e-9), 0.0, 1.2)
    fast = gate_wave(time, 50e-9, 350e-9, 5e-9, 10e-9)
    slow = gate_wave(time, 50e-9, 350e-9, 10e-9, 20e-9)
    gate_p, gate_n = (slow, fast) if slow_side == "p" else (fast, slow)
    return {"time": time, "v(gm_en)": gm_en, "v(gate_p)": gate_p, "v(gate_n)": gate_n}


def run(tmp_path, capsys, fast=None, slow=None, gates=None):
    write_table(tmp_path / "startup_fast.dat", fast or ramp_columns(FAST_END))
    write_table(tmp_path / "startup_slow.dat", slow or ramp_columns(SLOW_END, delay=0.1e-6))
    write_table(tmp_path / "enable.dat", gates or enable_columns())
    status = startup.main(["--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def other(ramp):
    return "slow" if ramp == "fast" else "fast"


def no_start(tmp_path, capsys, ramp, **change):
    """Runs with one ramp changed; the bias must count as not started."""
    ramp_end = FAST_END if ramp == "fast" else SLOW_END
    write_table(tmp_path / f"startup_{ramp}.dat", ramp_columns(ramp_end, **change))
    write_table(tmp_path / f"startup_{other(ramp)}.dat",
                ramp_columns(SLOW_END if ramp == "fast" else FAST_END))
    write_table(tmp_path / "enable.dat", enable_columns())
    status = startup.main(["--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert status == 0
    assert f"no start after the {ramp} ramp" in out
    assert "settle_us" not in figures
    assert f"settle_{ramp}_us" not in figures
    assert f"settle_{other(ramp)}_us" in figures
    assert "gm_on_ns" in figures


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def test_settle_time_known_answer(tmp_path, capsys):
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["settle_fast_us"] == pytest.approx(settle(0.2e-6, 0.3e-6), abs=0.01)
    assert figures["settle_slow_us"] == pytest.approx(settle(0.1e-6, 0.3e-6), abs=0.01)
    assert figures["final_fast_ua"] == pytest.approx(22.5, rel=1e-3)
    assert figures["final_slow_ua"] == pytest.approx(22.5, rel=1e-3)
    assert figures["design_ua"] == pytest.approx(22.5, rel=1e-6)


@pytest.mark.parametrize("later", ["fast", "slow"])
def test_later_ramp_sets_the_figure(tmp_path, capsys, later):
    quick = {"delay": 0.1e-6, "tau": 0.1e-6}
    slow_start = {"delay": 0.5e-6, "tau": 0.4e-6}
    fast = ramp_columns(FAST_END, **(slow_start if later == "fast" else quick))
    slow = ramp_columns(SLOW_END, **(slow_start if later == "slow" else quick))
    status, figures = run(tmp_path, capsys, fast=fast, slow=slow)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(settle(0.5e-6, 0.4e-6), abs=0.01)
    assert figures[f"settle_{later}_us"] == figures["settle_us"]
    other = "slow" if later == "fast" else "fast"
    assert figures[f"settle_{other}_us"] == pytest.approx(settle(0.1e-6, 0.1e-6), abs=0.01)


def test_settled_before_ramp_end_gives_zero(tmp_path, capsys):
    early = ramp_columns(SLOW_END, delay=-5e-6, tau=0.1e-6)
    status, figures = run(tmp_path, capsys, slow=early)
    assert status == 0
    assert figures["settle_slow_us"] == 0
    assert figures["settle_us"] == pytest.approx(settle(0.2e-6, 0.3e-6), abs=0.01)


# A bias that did not start prints why and no settle_us, and exits 0 so
# that the row fails rather than errs.
@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_bias_that_never_starts_prints_no_settling(tmp_path, capsys, ramp):
    no_start(tmp_path, capsys, ramp, final=2e-9)


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_current_too_high_prints_no_settling(tmp_path, capsys, ramp):
    no_start(tmp_path, capsys, ramp, final=1.3 * DESIGN)


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_current_too_low_prints_no_settling(tmp_path, capsys, ramp):
    no_start(tmp_path, capsys, ramp, final=0.75 * DESIGN)


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_startup_branch_left_on_prints_no_settling(tmp_path, capsys, ramp):
    no_start(tmp_path, capsys, ramp, branch=2e-6)


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_current_still_rising_prints_no_settling(tmp_path, capsys, ramp):
    no_start(tmp_path, capsys, ramp, delay=2e-6, tau=3e-6)


def test_zero_current_operating_point_prints_no_settling(tmp_path, capsys):
    # design value and final current both near zero, and within 20 % of each other
    columns = ramp_columns(FAST_END, final=5e-11)
    columns["design_current"] = np.full_like(columns["time"], 5.2e-11)
    write_table(tmp_path / "startup_fast.dat", columns)
    write_table(tmp_path / "startup_slow.dat", ramp_columns(SLOW_END))
    write_table(tmp_path / "enable.dat", enable_columns())
    assert startup.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "zero-current state" in out
    assert not any(line.startswith("settle_us") for line in out.splitlines())


def test_enable_without_bias_is_reported_beside_the_start(tmp_path, capsys):
    gates = enable_columns()
    gates["v(gate_p)"] = np.zeros_like(gates["time"])
    status, figures = run(tmp_path, capsys, fast=ramp_columns(FAST_END, final=2e-9), gates=gates)
    assert status == 0
    assert "settle_us" not in figures
    assert "gm_off_ns" not in figures


def test_garbled_enable_table_fails_even_without_start(tmp_path, capsys):
    write_table(tmp_path / "startup_fast.dat", ramp_columns(FAST_END, final=2e-9))
    write_table(tmp_path / "startup_slow.dat", ramp_columns(SLOW_END))
    (tmp_path / "enable.dat").write_text(" time v(gm_en)\n 0 oops\n")
    assert startup.main(["--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_negative_design_current_fails(tmp_path, capsys):
    columns = ramp_columns(FAST_END)
    columns["design_current"] = -columns["design_current"]
    status, figures = run(tmp_path, capsys, fast=columns)
    assert status != 0
    assert figures == {}


def test_run_that_ends_too_soon_fails(tmp_path, capsys):
    short = ramp_columns(SLOW_END)
    keep = short["time"] < SLOW_END + 0.8e-6
    status, figures = run(tmp_path, capsys, slow={name: column[keep] for name, column in short.items()})
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_missing_table_fails(tmp_path, capsys, ramp):
    write_table(tmp_path / "enable.dat", enable_columns())
    other = "slow" if ramp == "fast" else "fast"
    write_table(tmp_path / f"startup_{other}.dat", ramp_columns())
    assert startup.main(["--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_garbled_table_fails(tmp_path, capsys, ramp):
    write_table(tmp_path / "enable.dat", enable_columns())
    other = "slow" if ramp == "fast" else "fast"
    write_table(tmp_path / f"startup_{other}.dat", ramp_columns())
    (tmp_path / f"startup_{ramp}.dat").write_text(" time iref istart\n 0 1e-6 oops\n")
    assert startup.main(["--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow_side", ["p", "n"])
def test_enable_times_follow_the_slower_gate(tmp_path, capsys, slow_side):
    status, figures = run(tmp_path, capsys, gates=enable_columns(slow_side))
    assert status == 0
    # off: below 10 % after 10 ns ln 10; on: within 5 % after 20 ns ln 20
    assert figures["gm_off_ns"] == pytest.approx(10 * math.log(10), abs=0.3)
    assert figures["gm_on_ns"] == pytest.approx(20 * math.log(20), abs=0.3)


def test_inverted_enable_fails(tmp_path, capsys):
    columns = enable_columns()
    columns["v(gm_en)"] = 1.2 - columns["v(gm_en)"]
    status, _ = run(tmp_path, capsys, gates=columns)
    assert status != 0


def test_gates_that_never_discharge_fail(tmp_path, capsys):
    columns = enable_columns()
    columns["v(gate_p)"] = np.full_like(columns["time"], 0.5)
    status, _ = run(tmp_path, capsys, gates=columns)
    assert status != 0
