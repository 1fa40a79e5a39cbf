# ============================================================================
# test_model_fit.py   model fit from synthetic block runs
# ============================================================================
import math
import os
import shutil
import sys

import numpy as np
import pytest

import core_netlist
import model_fit as fit
import spectrum
from spectrum import MeasureError
from tables import write_table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Chosen blocks
HIN        = 1.06
A1         = 0.026
A3         = -0.17
B3         = -4000.0
ETA        = 0.93
CURRENT    = 2.6e-3
DROP       = 0.27
VDD        = 1.2
POLE       = 1.1e9
LEAK       = 20e-6 * np.exp(0.7j)
WORST      = 3.5e-3 * np.exp(-1.9j)
CARRIER    = 0.05
K_DET      = 190.0
DET_OFFSET = -0.8e-3
TAU_DET    = 20e-9
R_IF       = fit.parallel(2 * DROP / CURRENT, 1e3)

PHASES   = (0.4, 1.1)
LO_PHASE = 0.3
STEP     = 10e-12


# ----------------------------------------------------------------------------
# Synthetic block tables
# ----------------------------------------------------------------------------
def grid(window_ns, step=STEP):
    start, stop = (1e-9 * edge for edge in window_ns)
    return start + np.arange(int(round((stop - start) / step)) + 1) * step


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def through_pole(signal, pole):
    """One pole, for a signal that repeats over the window less its closing sample."""
    bins = np.fft.rfft(signal[:-1])
    frequencies = np.fft.rfftfreq(len(signal) - 1, STEP)
    filtered = np.fft.irfft(bins / (1 + 1j * frequencies / pole), len(signal) - 1)
    return np.append(filtered, filtered[0])


def block_columns(time, gate, drain, if_diff):
    return {"time": time,
            "v(if_p)": VDD - DROP + if_diff / 2, "v(if_n)": VDD - DROP - if_diff / 2,
            "v(rf_gp)": 0.6 + gate / 2, "v(rf_gn)": 0.6 - gate / 2,
            "i(vid_p)": CURRENT + drain / 2, "i(vid_n)": CURRENT - drain / 2,
            "v(vdda)": VDD + 0 * time}


def gm_run(level, frequencies, window, a3):
    time = grid(window)
    gate = sum(sine(time, HIN * fit.emf(level) / 2, frequency, phase)
               for frequency, phase in zip(frequencies, PHASES))
    return block_columns(time, gate, A1 * gate + a3 * gate ** 3, 0 * time)


def quad_run(current, frequencies, window, b3, eta, pole):
    """Drain tones through the quad's cubic, the LO's fundamental and the IF pole."""
    time = grid(window)
    drain = sum(sine(time, current, frequency, phase) for frequency, phase in zip(frequencies, PHASES))
    lo = 4 / np.pi * np.cos(2 * np.pi * model.F_LO * time + LO_PHASE)
    if_diff = through_pole(eta * R_IF / 2 * lo * (drain + b3 * drain ** 3), pole)
    return block_columns(time, 0 * time, drain, if_diff)


def currents(a3=A3):
    small = HIN * fit.emf(model.SMALL) / 2
    low, high = (HIN * fit.emf(level) / 2 for level in model.TWO_TONE_LEVELS)
    return {"gm_small": A1 * small + 3 / 4 * a3 * small ** 3,
            "gm_low": A1 * low + 9 / 4 * a3 * low ** 3,
            "gm_high": A1 * high + 9 / 4 * a3 * high ** 3}


def block_runs(a3=A3, b3=B3, eta=ETA, pole=POLE):
    two_tone = (model.F_RF, model.F_WIDE)
    tones = currents(a3)
    runs = {"gm_small": gm_run(model.SMALL, [model.F_RF], model.TONE_WINDOW, a3),
            "quad_small": quad_run(tones["gm_small"], (model.F_RF, model.F_POLE), model.TONE_WINDOW,
                                   b3, eta, pole)}
    for name, level in zip(("low", "high"), model.TWO_TONE_LEVELS):
        runs[f"gm_{name}"] = gm_run(level, two_tone, model.PRODUCT_WINDOW, a3)
        runs[f"quad_{name}"] = quad_run(tones[f"gm_{name}"], two_tone, model.PRODUCT_WINDOW, b3, eta, pole)
    return runs


def leak_run(leak):
    time = grid((60, 80))
    if_diff = sine(time, CARRIER, model.F_IF) + sine(time, abs(leak), model.F_LO, np.angle(leak))
    return {"time": time, "v(if_p)": 0.93 + if_diff / 2, "v(if_n)": 0.93 - if_diff / 2}


def detector_run(k_det=K_DET, offset=DET_OFFSET, tau=TAU_DET):
    """IF of 10, 20 and 30 mV peak from 200, 400 and 600 ns into a square law through one pole."""
    step = 50e-12
    time = grid((0, 800), step)
    if_diff = sine(time, 10e-3, model.F_IF) * np.minimum(np.floor(time / 200e-9 + 1e-6), 3)
    square, mean, alpha = np.empty_like(time), 0.0, 1 - math.exp(-step / tau)
    for index, value in enumerate(if_diff ** 2):
        mean += alpha * (value - mean)
        square[index] = mean
    output = k_det * square + offset
    return {"time": time, "v(if_p)": 0.93 + if_diff / 2, "v(if_n)": 0.93 - if_diff / 2,
            "v(det_p)": 0.96 + output / 2, "v(det_n)": 0.96 - output / 2}


def write_runs(folder, runs):
    for name, columns in runs.items():
        write_table(os.path.join(folder, f"{name}.txt"), columns)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("blocks"))
    write_runs(folder, dict(block_runs(), leak_free=leak_run(LEAK), leak_worst=leak_run(WORST),
                            detector=detector_run()))
    return folder


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def test_transconductor_recovered(runs):
    parameters, cubic, readings = model.transconductor_fit(runs)
    assert parameters["hin"] == pytest.approx(HIN, rel=1e-6)
    assert parameters["a1"] == pytest.approx(A1, rel=1e-3)
    assert parameters["a3"] == pytest.approx(A3, rel=1e-3)
    assert cubic["k1"] == pytest.approx(A1, rel=1e-6)
    assert cubic["slope"] == pytest.approx(3, abs=0.05)
    assert cubic["phase_deg"] < 0.01 and cubic["conflicts"] == 0
    for level, reading in zip(model.TWO_TONE_LEVELS, readings):
        assert reading["im3_dbc"] == pytest.approx(fit.cubic_im3(A1, A3, HIN * fit.emf(level) / 2), abs=1e-3)
    assert model.tone_currents(runs) == pytest.approx(currents(), rel=1e-6)


def test_quad_recovered(runs):
    parameters, cubic, _, per_side = model.quad_fit(runs)
    assert parameters["eta"] == pytest.approx(ETA, rel=1e-3)
    assert parameters["b3"] == pytest.approx(B3, rel=1e-3)
    assert parameters["r_if"] == pytest.approx(R_IF, rel=1e-6)
    assert parameters["f_if"] == pytest.approx(POLE, rel=1e-4)
    assert parameters["drop_if"] == pytest.approx(DROP, rel=1e-9)
    assert per_side == pytest.approx(CURRENT, rel=1e-9)
    assert cubic["k1"] == pytest.approx(ETA * R_IF / math.pi, rel=1e-3)
    assert cubic["phase_deg"] < 0.1 and cubic["conflicts"] == 0


@pytest.mark.parametrize("a3, b3, eta, pole", [(-A3, -B3, ETA, POLE), (2 * A3, 2 * B3, ETA / 2, 2 * POLE)])
def test_block_sign_and_scale_recovered(tmp_path, a3, b3, eta, pole):
    write_runs(str(tmp_path), block_runs(a3, b3, eta, pole))
    gm, gm_cubic, _ = model.transconductor_fit(str(tmp_path))
    quad, quad_cubic, _, _ = model.quad_fit(str(tmp_path))
    assert (gm["a3"], quad["b3"], quad["eta"]) == pytest.approx((a3, b3, eta), rel=1e-3)
    assert quad["f_if"] == pytest.approx(pole, rel=1e-4)
    assert gm_cubic["conflicts"] == quad_cubic["conflicts"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_recovered(tmp_path, sign):
    write_runs(str(tmp_path), {"leak_free": leak_run(sign * LEAK), "leak_worst": leak_run(sign * WORST)})
    parameters, info = model.leakage_fit(str(tmp_path))
    leak = parameters["leak"] * np.exp(1j * parameters["leak_phase"])
    part = parameters["leak_mismatch"] * np.exp(1j * parameters["leak_mismatch_phase"])
    assert (leak, part) == pytest.approx((sign * LEAK, sign * (WORST - LEAK)), rel=1e-6)
    assert parameters["lo_peak"] == pytest.approx(0.4472136, rel=1e-6)
    assert info["leak_free_dbc"] == pytest.approx(spectrum.db(abs(LEAK) / CARRIER), abs=1e-4)
    assert info["leak_worst_dbc"] == pytest.approx(spectrum.db(abs(WORST) / CARRIER), abs=1e-4)


@pytest.mark.parametrize("k_det, offset, tau", [(K_DET, DET_OFFSET, TAU_DET),
                                                (2 * K_DET, -DET_OFFSET, TAU_DET / 2)])
def test_detector_recovered(tmp_path, k_det, offset, tau):
    write_runs(str(tmp_path), {"detector": detector_run(k_det, offset, tau)})
    parameters, residual = model.detector_fit(str(tmp_path))
    assert parameters["k_det"] == pytest.approx(k_det, rel=2e-3)
    assert parameters["det_offset"] == pytest.approx(offset, abs=2e-5)
    assert parameters["tau_det"] == pytest.approx(tau, rel=0.01)
    assert residual < 1e-5
    write_runs(str(tmp_path), {"detector": detector_run(-k_det, offset, tau)})
    with pytest.raises(MeasureError):
        model.detector_fit(str(tmp_path))


# ----------------------------------------------------------------------------
# Fit pieces
# ----------------------------------------------------------------------------
def test_formulas_known_answers():
    assert (fit.emf(0) / 2, fit.emf(-30) / 2) == pytest.approx((0.4472136, 0.01414214), rel=1e-6)
    time = grid((60, 80))[:-1]
    assert fit.phasor(time, 0.3 * np.cos(2e9 * np.pi * time - 0.5), 1e9) == pytest.approx(0.3 * np.exp(-0.5j))
    column = {"time": time, "v(if_p)": 0.9 + sine(time, 0.01, 1e8), "v(if_n)": 0.9 - sine(time, 0.01, 1e8)}
    assert fit.conversion_gain(column, 0.02) == pytest.approx(spectrum.db(2.0), abs=1e-9)
    assert fit.if_resistance(0.27, 2.6e-3) == pytest.approx(171.97452, rel=1e-6)
    ratio = fit.pole_gain(440e6, 1.1e9) / fit.pole_gain(100e6, 1.1e9)
    assert fit.if_pole(100e6, 440e6, ratio) == pytest.approx(1.1e9, rel=1e-9)
    refused = [lambda: fit.conversion_gain(column, 0.0), lambda: fit.if_resistance(0.27, 0.0),
               lambda: fit.if_resistance(-0.27, 2.6e-3)]
    refused += [lambda ratio=ratio: fit.if_pole(100e6, 440e6, ratio)
                for ratio in (1.0, 1.2, 100 / 440, math.nan)]
    for call in refused:
        with pytest.raises(MeasureError):
            call()


@pytest.mark.parametrize("swap", [False, True])
def test_block_reading_takes_the_larger_product_and_floor(swap):
    time = grid((100, 150))[:-1]
    first, second = PHASES
    low, high = (4e-4, 1e-4) if swap else (1e-4, 4e-4)
    below, above = (3e-8, 1e-8) if swap else (1e-8, 3e-8)
    response = (sine(time, 0.1, 100e6, first) + sine(time, 0.1, 120e6, second)
                + sine(time, low, 80e6, 2 * first - second + np.pi)
                + sine(time, high, 140e6, 2 * second - first + np.pi)
                + sine(time, below, 40e6) + sine(time, above, 180e6))
    drive = sine(time, 0.02, 100e6) + sine(time, 0.02, 120e6)
    reading = fit.block_reading(time, drive, response, (100e6, 120e6), (100e6, 120e6))
    assert reading["drive"] == pytest.approx(0.02, rel=1e-9)
    assert reading["im3_dbc"] == pytest.approx(spectrum.db(4e-3), abs=1e-6)
    assert reading["floor_dbc"] == pytest.approx(spectrum.db(3e-7), abs=1e-6)
    assert [abs(rotation) for rotation in reading["rotations"]] == pytest.approx([180, 180], abs=1e-6)


def reading(drive, tone, im3_dbc, floor_dbc, rotations=(180.0, 180.0)):
    return {"drive": drive, "tone": tone, "im3_dbc": im3_dbc, "floor_dbc": floor_dbc,
            "rotations": list(rotations)}


@pytest.mark.parametrize("floors, margin", [((-100, -80), 32), ((-80, -100), 20)])
def test_block_cubic_takes_the_smaller_floor_margin(floors, margin):
    cubic = fit.block_cubic(reading(0.01, 0.0099, -60, floors[0]), reading(0.02, 0.0196, -48, floors[1]))
    assert cubic["floor_margin_db"] == pytest.approx(margin)
    assert cubic["slope"] == pytest.approx(1 + 12 / spectrum.db(2))
    assert cubic["ratio"] < 0 and cubic["conflicts"] == 0
    low, high = reading(0.01, 0.0099, -60, -150), reading(0.02, 0.0202, -48, -150, (10.0, -5.0))
    assert fit.block_cubic(low, high)["conflicts"] == 2 + 1


@pytest.mark.parametrize("change", ["falling", "equal", "nan"])
def test_block_cubic_refuses_levels_it_cannot_fit(change):
    low, high = reading(0.01, 0.0099, -60, -150), reading(0.02, 0.0196, -48, -150)
    low, high = {"falling": (high, low), "equal": (low, dict(high, drive=0.01)),
                 "nan": (low, dict(high, im3_dbc=float("nan")))}[change]
    with pytest.raises(MeasureError):
        fit.block_cubic(low, high)


@pytest.mark.parametrize("rotations, votes", [
    ([10.0, -40.0], (1, 40.0, 0)), ([-40.0, 10.0], (1, 40.0, 0)),
    ([170.0, -150.0, 20.0], (-1, 30.0, 1)), ([20.0, 170.0, -150.0], (-1, 30.0, 1))])
def test_cubic_sign_vote_and_worst_offset(rotations, votes):
    assert fit.cubic_sign(rotations) == pytest.approx(votes)
    for rotations in ([], [float("nan"), 0.0]):
        with pytest.raises(MeasureError):
            fit.cubic_sign(rotations)


def test_detector_pieces():
    size, phase = fit.mismatch_leakage(WORST, LEAK)
    assert size * np.exp(1j * phase) == pytest.approx(WORST - LEAK, rel=1e-12)
    squares = [0.0, 50e-6, 200e-6, 450e-6]
    law = fit.detector_law(squares, [K_DET * square + DET_OFFSET for square in squares])
    assert law == pytest.approx((K_DET, DET_OFFSET, 0.0), abs=1e-9)
    with pytest.raises(MeasureError):
        fit.mismatch_leakage(LEAK, LEAK)
    for squares, outputs in (([50e-6, 50e-6], [0.01, 0.01]), ([0.0, 50e-6], [0.01, 0.0]), ([0.0], [0.01])):
        with pytest.raises(MeasureError):
            fit.detector_law(squares, outputs)


@pytest.mark.parametrize("initial, final", [(0.0, 0.05), (0.05, 0.0)])
def test_settling_both_directions(initial, final):
    time = np.arange(0, 300e-9, 20e-12)
    wave = np.where(time < 100e-9, initial, final + (initial - final) * np.exp(-(time - 100e-9) / 30e-9))
    assert fit.settling(time, wave, 100e-9, initial, final) == pytest.approx(30e-9, rel=0.01)
    for target in (initial, 2 * final - initial):
        with pytest.raises(MeasureError):
            fit.settling(time, wave, 100e-9, initial, target)
    with pytest.raises(MeasureError):
        fit.window_mean(time, wave, 400e-9, 500e-9)


# ----------------------------------------------------------------------------
# Checks and report
# ----------------------------------------------------------------------------
def cubic(slope, conflicts, margin):
    return {"k1": 1.0, "ratio": -1.0, "slope": slope, "phase_deg": 2.0, "conflicts": conflicts,
            "floor_margin_db": margin}


@pytest.mark.parametrize("swap", [False, True])
def test_fit_checks_take_the_worst_block(swap):
    first, second = (cubic(2.6, 1, 30.0), []), (cubic(3.3, 2, 45.0), [])
    checks = model.fit_checks({"gm": second, "quad": first} if swap else {"gm": first, "quad": second})
    assert checks["fit_slope_error"] == pytest.approx(0.4)
    assert checks["fit_sign_conflicts"] == 3
    assert checks["fit_floor_margin_db"] == pytest.approx(30.0)
    readings = [reading(0.01, 0.01, -60 + index, -150 + index, (170.0 + index, -175.0)) for index in range(2)]
    figures = model.block_figures({"quad": (cubic(3.1, 0, 40.0), readings)})
    assert (figures["quad_im3_m20_dbc"], figures["quad_floor_m28_dbc"]) == (-59, -150)
    assert (figures["quad_phase_m20_lower_deg"], figures["quad_slope"]) == (171, 3.1)
    assert model.level_name(3) == "p3"


def parameters():
    return fit.read_parameters(os.path.join(CASES, "model_params_logic.txt"))


def simulator_figures(cg, iip3, margin):
    return {"cg_db": cg, "compression_db": cg / 10, "im3_dbc": -70.0, "iip3_dbm": iip3, "floor_dbc": -200.0,
            "floor_margin_db": margin}


@pytest.mark.parametrize("worse, better", [model.SIMULATORS, model.SIMULATORS[::-1]])
def test_report_takes_the_worst_simulator(worse, better):
    results = {worse: simulator_figures(3.2, 5.0, 40.0), better: simulator_figures(3.9, 4.0, 60.0)}
    info = {"cg_tran_db": 3.75, "compression_tran_db": -0.3, "fit_slope_error": 0.02}
    figures = model.report(parameters(), info, results)
    assert figures["cg_error_db"] == pytest.approx(0.55)
    assert figures["cg_model_db"] == 3.2 and figures["compression_model_db"] == pytest.approx(0.32)
    assert figures["iip3_dbm"] == 4.0 and figures["floor_margin_db"] == 40.0
    assert figures[f"iip3_{worse}_dbm"] == 5.0 and figures[f"floor_margin_{better}_db"] == 60.0
    assert figures["fit_slope_error"] == 0.02 and figures["cg_tran_db"] == 3.75
    assert figures["a3_ms_per_v2"] == pytest.approx(-150) and figures["f_if_mhz"] == pytest.approx(1000)
    assert figures["leak_phase_deg"] == pytest.approx(math.degrees(0.5))
    assert figures["compression_error_db"] == pytest.approx(0.69)
    expanding = model.report(parameters(), dict(info, compression_tran_db=0.3), results)
    assert expanding["compression_error_db"] == pytest.approx(0.09)


@pytest.mark.parametrize("swap", [False, True])
def test_disagreement_is_the_largest_difference_but_floors(swap):
    first = {"cg_db": 3.5, "iip3_dbm": 5.0, "floor_dbc": -250.0}
    second = {"cg_db": 3.52, "iip3_dbm": 4.9, "floor_dbc": -261.0}
    results = {"icarus": second, "verilator": first} if swap else {"icarus": first, "verilator": second}
    assert model.disagreement(results) == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def write_model_tables(folder, simulator, swap=False):
    """Gain 1.5 at -30 dBm and 0.9 of it at -10 dBm, a narrow two-tone and a floor run."""
    def table(name, stop_ns, tones):
        time = grid((20, stop_ns), 50e-12)
        signal = sum(sine(time, amplitude * tone, frequency) for frequency, amplitude in tones)
        write_table(os.path.join(folder, f"model_{simulator}_{name}.txt"), {"time": time, "if_diff": signal})

    tone = 1.5 * fit.emf(-30) / 2
    pairs = [(0.8, 1.0), (1e-3, 4e-4), (3e-7, 2e-7)]
    (weak, strong), (low, high), (below, above) = [pair[::-1] if swap else pair for pair in pairs]
    table("check", 60, [(100e6, 1.0)])
    table("high", 60, [(100e6, 0.9 * fit.emf(-10) / fit.emf(-30))])
    table("floor", 1020, [(100e6, 1.0), (99e6, 1e-7), (101e6, below), (102e6, above)])
    table("narrow", 1020, [(100e6, weak), (101e6, strong), (99e6, low), (102e6, high)])


@pytest.mark.parametrize("swap", [False, True])
def test_model_figures_known_answer(tmp_path, swap):
    write_model_tables(str(tmp_path), "verilator", swap)
    figures = model.model_figures(str(tmp_path), "verilator")
    im3 = spectrum.db(1e-3 / 0.8)
    assert figures["cg_db"] == pytest.approx(spectrum.db(1.5), abs=1e-6)
    assert figures["compression_db"] == pytest.approx(spectrum.db(0.9), abs=1e-6)
    assert figures["im3_dbc"] == pytest.approx(im3, abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(-30 - im3 / 2, abs=1e-6)
    assert figures["floor_dbc"] == pytest.approx(spectrum.db(3e-7), abs=1e-6)
    assert figures["floor_margin_db"] == pytest.approx(-54 - figures["floor_dbc"], abs=1e-9)
    os.remove(tmp_path / "model_verilator_narrow.txt")
    with pytest.raises(MeasureError):
        model.model_figures(str(tmp_path), "verilator")


def test_model_gives_the_figures_of_its_parameters(tmp_path):
    """Icarus runs the model, whose figures follow from the two cubics, the quad and the IF pole."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    folder = str(tmp_path)
    values = dict(parameters(), hin=0.7, a1=0.04, a3=-0.15, b3=-1000.0, eta=0.9, r_if=170.0, f_if=1e9)
    path = os.path.join(folder, "params.txt")
    fit.write_parameters(path, values)
    model.run_jobs([("build_icarus", model.model_builds(folder)["icarus"], model.build_failed)], folder)
    jobs = [(f"model_icarus_{name}", model.model_command(folder, "icarus", path, f"model_icarus_{name}.txt",
                                                         stimulus), model.model_failed)
            for name, stimulus in model.model_stimuli(VDD, values["lo_peak"]).items()]
    model.run_jobs(jobs, folder, parallel=2)
    figures = model.model_figures(folder, "icarus")

    def lines(amplitudes, harmonics):
        phase = 2 * np.pi * np.arange(4096) / 4096
        gate = sum(amplitude * np.cos(harmonic * phase) for amplitude, harmonic in amplitudes)
        current = values["a1"] * gate + values["a3"] * gate ** 3
        out = (current + values["b3"] * current ** 3) * values["eta"] * values["r_if"] / np.pi
        return [2 * abs(np.mean(out * np.exp(-1j * harmonic * phase))) for harmonic in harmonics]

    gains = [lines([(values["hin"] * fit.emf(level) / 2, 1)], [1])[0] / (fit.emf(level) / 2)
             for level in (-30, -10)]
    weights = [fit.pole_gain(frequency, 1e9) for frequency in (99e6, 100e6, 101e6, 102e6)]
    tone = values["hin"] * fit.emf(-30) / 2
    narrow = [level * weight
              for level, weight in zip(lines([(tone, 10), (tone, 11)], [9, 10, 11, 12]), weights)]
    assert figures["cg_db"] == pytest.approx(spectrum.db(gains[0] * weights[1]), abs=2e-3)
    assert figures["compression_db"] == pytest.approx(spectrum.db(gains[1] / gains[0]), abs=2e-3)
    im3 = spectrum.db(max(narrow[0], narrow[3]) / min(narrow[1:3]))
    assert figures["im3_dbc"] == pytest.approx(im3, abs=0.02)
    assert figures["floor_dbc"] < -150


# ----------------------------------------------------------------------------
# Decks and bench
# ----------------------------------------------------------------------------
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def corner_header():
    sections = [("cornerMOSlv", "mos_ss"), ("cornerMOShv", "mos_ss"), ("cornerRES", "res_wcs"),
                ("cornerCAP", "cap_wcs"), ("cornerHBT", "hbt_wcs"), ("cornerDIO", "dio_ss")]
    libraries = "".join(f".lib {MODELS}/{name}.lib {section}\n" for name, section in sections)
    return "* run at ss_cold\n" + libraries + ".option seed=1 method=gear reltol=1e-4\n.temp -40\n"


@pytest.mark.parametrize("step, text", [
    ("header", corner_header().replace("cornerCAP.lib cap_wcs\n", "")),
    ("header", corner_header().replace("seed=1 ", "")),
    ("header", corner_header().replace("res_wcs\n", "res_wcs_mismatch\n")),
    ("header", corner_header().replace("mos_ss\n", "mos_ss_stat\n", 1)),
    ("fill", "tran 5p @STOP@ @START@ 5p\n"), ("retable", "* wrdata conversion.txt\n"),
    ("retable", "wrdata a.txt v(x)\nwrdata b.txt v(y)\n"), ("relevel", ".param prf2 = -300\n"),
    ("relevel", ".param prf = -30\n.param prf = -20\n")])
def test_deck_edits_refuse(step, text):
    edits = {"header": lambda: model.mismatch_header(text, 13),
             "fill": lambda: model.fill(text, {"STOP": "80n"}, "deck.sp"),
             "retable": lambda: model.retabled(text, "x.txt", "deck.sp"),
             "relevel": lambda: model.releveled(text, -10, "deck.sp")}
    with pytest.raises(MeasureError):
        edits[step]()


def test_deck_edits_known_answers():
    header = model.mismatch_header(corner_header(), 13)
    counts = [header.count(f"{section}_mismatch") for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs")]
    assert counts == [2, 1, 1, 1] and "dio_ss_mismatch" not in header
    assert ".option seed=13 method=gear reltol=1e-4\n" in header
    text = ".param prf    = -30\n.param prf2   = -300\ntran 5p @STOP@ 60n 5p\nwrdata ft.txt v(x)\n"
    text = model.fill(text, {"STOP": "80n"}, "deck.sp")
    text = model.releveled(model.retabled(text, "high.txt", "deck.sp"), model.HIGH, "deck.sp")
    assert text == ".param prf    = -10\n.param prf2   = -300\ntran 5p 80n 60n 5p\nwrdata high.txt v(x)\n"


def test_block_deck_written_for_its_run(tmp_path):
    settings = model.quad_runs({"gm_small": 1e-4, "gm_low": 5e-4, "gm_high": 1.2e-3})["quad_low"]
    deck = model.write_deck(str(tmp_path), "quad_low", model.BLOCK_TEMPLATE, "/h/corner.spice",
                            ["/c/cells.spice", "/c/core_probed.spice"], settings)
    lines = open(deck).read().splitlines()
    assert lines[1:4] == [".include /h/corner.spice", ".include /c/cells.spice",
                          ".include /c/core_probed.spice"]
    for line in (".param prf    = -300", ".param iinj   = 0.0005", ".param iinj2  = 0.0005",
                 ".param iinj3  = 0", ".param finj2  = 5.22e+09", "tran 5p 150n 100n 5p"):
        assert line in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["quad_low.txt"]
    assert not any("@" in line for line in lines)


def test_run_settings_and_levels():
    runs = dict(model.transconductor_runs(), **model.quad_runs({"gm_small": 1e-4, "gm_low": 0, "gm_high": 0}))
    settings = [runs["gm_small"]["PRF"], runs["gm_high"]["PRF2"], runs["quad_small"]["IINJ3"]]
    assert settings == ["-40", "-20", "0.0001"]
    assert {runs[name]["START"] for name in ("gm_low", "gm_high", "quad_low", "quad_high")} == {"100n"}

    def value(path, name):
        text = open(os.path.join(model.ROOT, path)).read()
        return [float(line.split("=")[1]) for line in text.splitlines()
                if line.split()[:2] == [".param", name]]
    assert value(model.CONVERSION_DECK, "prf") == [model.CHECK]
    assert value("benches/receive.spice", "plo") == value(model.BLOCK_TEMPLATE, "plo") == [model.LO_DBM]


def test_run_checks(tmp_path):
    log = tmp_path / "model.out"
    log.write_text("model_tb.sv:103: $finish called at 60002 (1ps)\n")
    assert not model.model_failed(0, str(log)) and model.model_failed(1, str(log))
    log.write_text("FATAL: downmixer_model: params.txt: unknown parameter a2\n")
    assert model.model_failed(0, str(log))
    assert model.build_failed(2, str(log)) and not model.build_failed(0, str(log))
    with pytest.raises(MeasureError, match="second"):
        model.run_jobs([("first", ["true"], model.build_failed), ("second", ["false"], model.build_failed)],
                       str(tmp_path), parallel=1)


@pytest.mark.xfail(strict=True, reason="model_failed passes a model run whose log is missing")
def test_model_run_without_log_fails(tmp_path):
    assert model.model_failed(0, str(tmp_path / "absent.out"))


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD"), ("1.2 V", "SIGNOFF_VDD"),
                                          ("1.2", "no subcircuit gilbert_core")])
def test_bench_refuses_environment_and_netlist(monkeypatch, capsys, tmp_path, vdd, message):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    (tmp_path / "header.spice").write_text(corner_header())
    (tmp_path / "cells.spice").write_text(CORE.replace("gilbert_core", "other_core"))
    (tmp_path / "bin").mkdir()
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", vdd),
                        ("PDK_ROOT", tmp_path / "pdk"), ("PATH", tmp_path / "bin")):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, str(value))
    assert model.main([]) == 1
    assert message in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Probed core
# ----------------------------------------------------------------------------
CORE = """* core of the probe tests
.subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn
+ if_p if_n
X0 drain_p rf_gp src_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X1 src_n rf_gn drain_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X2 if_p lo_gp drain_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X3 drain_n lo_gn if_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X4 rf_gp src_p cap_cmim w=10u l=10u
.ends
.subckt other a b
X0 drain_p rf_gp a b sg13_lv_nmos w=1u l=0.13u
.ends
"""

PROBED = """.subckt gilbert_core_probed vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n {}
X0 gm_p rf_gp src_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X1 src_n rf_gn gm_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24
X2 if_p lo_gp drain_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X3 drain_n lo_gn if_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=12
X4 rf_gp src_p cap_cmim w=10u l=10u
.ends gilbert_core_probed
""".format("drain_p drain_n gm_p gm_n")

UNCLOSED = pytest.mark.xfail(strict=True, reason="probed_core takes the next subcircuit into a core that "
                             "lacks its .ends, and closes the core with that subcircuit's .ends")
OWN_PORT = pytest.mark.xfail(strict=True, reason="probed_core joins the input devices' drains to a net that "
                             "the core already names gm_p")


def test_probed_core_known_answer():
    assert core_netlist.probed_core(CORE) == PROBED


@pytest.mark.parametrize("change", [
    ("gilbert_core vdda", "other_core vdda"), ("if_p if_n\n", "if_p if_n drain_p\n"),
    ("X1 src_n rf_gn", "X1 src_n vb_gm"), ("X0 drain_p rf_gp src_p", "X0 drain_p rf_gp drain_p"),
    ("X0 drain_p rf_gp", "X0 drain_q rf_gp"), ("drain_n vss sg13_lv_nmos", "drain_n vss sg13_lv_pmos"),
    pytest.param((".ends\n.subckt other", ".subckt other"), marks=UNCLOSED),
    pytest.param(("X4 rf_gp src_p", "X4 gm_p src_p"), marks=OWN_PORT)])
def test_probed_core_refuses(change):
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.probed_core(CORE.replace(*change, 1))


# ----------------------------------------------------------------------------
# Missing, garbled and dead tables
# ----------------------------------------------------------------------------
FITS = {"transconductor": (model.transconductor_fit, ("gm_small", "gm_low", "gm_high")),
        "currents": (model.tone_currents, ("gm_small", "gm_low", "gm_high")),
        "quad": (model.quad_fit, ("quad_small", "quad_low", "quad_high")),
        "leakage": (model.leakage_fit, ("leak_free", "leak_worst")),
        "detector": (model.detector_fit, ("detector",))}


def linked(runs, folder, table):
    """The runs' tables as links, all but table, whose lines are returned."""
    for name in os.listdir(runs):
        if name != f"{table}.txt":
            os.symlink(os.path.join(runs, name), os.path.join(folder, name))
    return open(os.path.join(runs, f"{table}.txt")).readlines()


def garbled(lines, change):
    if change == "short row":
        lines[40] = " ".join(lines[40].split()[:-1]) + "\n"
    elif change == "not a number":
        lines[40] = lines[40].replace("e", "x", 1)
    elif change == "no vector":
        lines = [" ".join(line.split()[:1] + line.split()[2:]) + "\n" for line in lines]
    elif change == "uneven steps":
        del lines[40]
    else:
        lines = lines[:10]
    return "".join(lines)


DROPPED_ROW = pytest.mark.xfail(strict=True, reason="detector_fit takes a table with a dropped row, "
                                                    "whose uneven steps the block fits refuse")
BAD_TABLES = [pytest.param(fitting, table, change, id=f"{fitting}-{table}-{change}",
                           marks=DROPPED_ROW if (table, change) == ("detector", "uneven steps") else ())
              for fitting, (_, tables) in FITS.items() for table in tables
              for change in ("missing", "short row", "not a number", "no vector", "uneven steps", "cut")]


@pytest.mark.parametrize("fitting, table, change", BAD_TABLES)
def test_bad_table_fails(runs, tmp_path, fitting, table, change):
    lines = linked(runs, str(tmp_path), table)
    if change != "missing":
        (tmp_path / f"{table}.txt").write_text(garbled(lines, change))
    with pytest.raises(MeasureError):
        FITS[fitting][0](str(tmp_path))


ZERO_CURRENT = pytest.mark.xfail(strict=True, reason="tone_currents returns zero for a transconductor run "
                                 "whose drain carries no tone, and the quad runs start with none injected")


@pytest.mark.parametrize("fitting, table, column, partner", [
    ("transconductor", "gm_small", "v(rf_gp)", "v(rf_gn)"),
    ("transconductor", "gm_high", "i(vid_p)", "i(vid_n)"),
    ("quad", "quad_small", "v(if_p)", "v(if_n)"), ("quad", "quad_small", "i(vid_n)", "i(vid_p)"),
    ("quad", "quad_low", "v(if_n)", "v(if_p)"), ("leakage", "leak_worst", "v(if_p)", "v(if_n)"),
    ("detector", "detector", "v(det_p)", "v(det_n)"), ("detector", "detector", "v(if_n)", "v(if_p)"),
    pytest.param("currents", "gm_small", "i(vid_p)", "i(vid_n)", marks=ZERO_CURRENT)])
def test_dead_block_fails(runs, tmp_path, fitting, table, column, partner):
    linked(runs, str(tmp_path), table)
    columns = spectrum.load(os.path.join(runs, f"{table}.txt"), [])
    columns[column] = columns[partner].copy()
    write_table(tmp_path / f"{table}.txt", columns)
    with pytest.raises(MeasureError):
        FITS[fitting][0](str(tmp_path))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
NON_FINITE = pytest.mark.xfail(strict=True, reason="read_parameters takes nan and inf, which the writer "
                               "refuses")


def test_parameter_file_round_trip_and_writer_refusals(tmp_path):
    fit.write_parameters(tmp_path / "params.txt", parameters(), header=["logic testbench values"])
    assert fit.read_parameters(tmp_path / "params.txt") == parameters()
    for values in ({name: value for name, value in parameters().items() if name != "b3"},
                   dict(parameters(), a2=0.0), dict(parameters(), b3=float("nan"))):
        with pytest.raises(MeasureError):
            fit.write_parameters(tmp_path / "other.txt", values)


@pytest.mark.parametrize("line", ["a2 0.01", "a1 0.04", "", "a3 -0.l5", "a3 -0.15 S/V^2",
                                  pytest.param("a3 nan", marks=NON_FINITE),
                                  pytest.param("a3 inf", marks=NON_FINITE)])
def test_bad_parameter_file_fails(tmp_path, line):
    lines = open(os.path.join(CASES, "model_params_logic.txt")).readlines()
    lines = [f"{line}\n" if text.startswith("a3 ") else text for text in lines]
    (tmp_path / "params.txt").write_text("".join(lines))
    with pytest.raises(MeasureError):
        fit.read_parameters(tmp_path / "params.txt")
