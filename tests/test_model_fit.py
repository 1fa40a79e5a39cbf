# ============================================================================
# test_model_fit.py   known-answer tests of the model fit and its bench
# ============================================================================
import math
import os
import shutil
import sys

import numpy as np
import pytest

import model_fit as fit
import spectrum
from spectrum import MeasureError
from tables import write_table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Chosen circuit
HIN        = 1.06
A1         = 0.026
A3         = -0.17
CURRENT    = 2.6e-3
DROP       = 0.27
VDD        = 1.2
COIL       = 1.96
LEAK       = 20e-6
LEAK_PHASE = 0.7
LO_PHASE   = 0.3
WORST_LEAK = 3.5e-3 * np.exp(-1.9j)
FLOOR_DBC  = -100.0
TONE_PHASES = (0.4, 1.1)
SHUNT      = 1.5e-15 * 14 * 14 + 0.04e-15 * 56
K_DET      = 190.0
DET_OFFSET = 0.8e-3
TAU_DET    = 20e-9
R_IF       = 1 / (1 / (2 * DROP / CURRENT) + 1 / 1e3)
F_IF       = 1 / (2 * math.pi * R_IF * (SHUNT + 0.5e-12))

STEP = 5e-12

# IM3 of the cubic at -30 dBm per tone, the larger of the two products
WIDE_IM3 = fit.cubic_im3(A1, A3, HIN * fit.emf(-30) / 2)
IIP3     = -30 - WIDE_IM3 / 2


def cells():
    return open(os.path.join(CASES, "model_cells.spice")).read()


# ----------------------------------------------------------------------------
# Synthetic transistor tables
# ----------------------------------------------------------------------------
def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def if_peak(power_dbm, a1=A1, a3=A3):
    gate = HIN * fit.emf(power_dbm) / 2
    current = a1 * gate + 3 / 16 * a3 * gate ** 3
    return 2 / math.pi * R_IF / 2 * fit.pole_gain(100e6, F_IF) * current


def receive_columns(power_dbm, span=20e-9, tones=None, leak=LEAK * np.exp(1j * LEAK_PHASE)):
    """A receive table; tones are (frequency, peak) or (frequency, peak, phase), leak a phasor."""
    time = 60e-9 + np.arange(int(round(span / STEP)) + 1) * STEP
    ones = np.ones_like(time)
    emf = fit.emf(power_dbm) if power_dbm > -200 else 1e-15
    tones = tones if tones is not None else [(100e6, if_peak(power_dbm) if power_dbm > -200 else 0.0)]
    if_diff = sum(sine(time, *tone) for tone in ((item[1], item[0], *item[2:]) for item in tones))
    if_diff = if_diff + sine(time, abs(leak), 5.1e9, LO_PHASE + np.angle(leak))
    gate = sine(time, HIN * emf / 2, 5.2e9)
    source = CURRENT * COIL + sine(time, 4e-3, 5.2e9, 0.4)
    return {
        "time": time,
        "v(if_p)": VDD - DROP + if_diff / 2,
        "v(if_n)": VDD - DROP - if_diff / 2,
        "v(rf_p)": sine(time, emf / 4, 5.2e9),
        "v(rf_n)": -sine(time, emf / 4, 5.2e9),
        "v(xdut.xanalog.rf_gp)": 0.75 + source + gate / 2,
        "v(xdut.xanalog.rf_gn)": 0.75 + 2 * CURRENT * COIL - source - gate / 2,
        "v(xdut.xanalog.src_p)": source,
        "v(xdut.xanalog.src_n)": 2 * CURRENT * COIL - source,
        "v(coil_ohm)": COIL * ones,
        "v(emf_ref)": emf * ones,
        "v(lo_src_p)": sine(time, 0.447214, 5.1e9, LO_PHASE),
        "v(lo_src_n)": -sine(time, 0.447214, 5.1e9, LO_PHASE),
        "v(vdda)": VDD * ones,
        "v(vddd)": VDD * ones,
    }


def detector_columns(tau=TAU_DET, ripple=2e-3):
    """Mean square of a stepped IF through one pole, with 200 MHz ripple on top."""
    time = np.arange(int(round(800e-9 / 20e-12)) + 1) * 20e-12
    levels = [0.0, 10e-3, 20e-3, 30e-3]
    envelope = np.select([time < 200e-9, time < 400e-9, time < 600e-9], levels[:3], levels[3])
    square = np.zeros_like(time)
    for index, start in enumerate((200e-9, 400e-9, 600e-9)):
        rise = (levels[index + 1] ** 2 - levels[index] ** 2) / 2
        square += np.where(time >= start, rise * (1 - np.exp(-(time - start) / tau)), 0.0)
    output = K_DET * square + DET_OFFSET + ripple * (envelope > 0) * np.sin(2 * np.pi * 200e6 * time)
    if_diff = sine(time, 1.0, 100e6) * envelope
    return {"time": time, "v(if_p)": 0.93 + if_diff / 2, "v(if_n)": 0.93 - if_diff / 2,
            "v(det_p)": 0.96 + output / 2, "v(det_n)": 0.96 - output / 2}


def two_tone_tones(power_dbm, a1=A1, a3=A3, product_scale=1.0, rotation=0.0):
    """IF tones at 100 and 120 MHz and the cubic's products at 80 and 140 MHz."""
    tone = if_peak(power_dbm, a1, a3)
    product = product_scale * tone * 10 ** (fit.cubic_im3(a1, a3, HIN * fit.emf(power_dbm) / 2) / 20)
    sign = 0.0 if a3 > 0 else np.pi
    first, second = TONE_PHASES
    return [(100e6, tone, first), (120e6, tone, second),
            (80e6, product, 2 * first - second + sign + rotation),
            (140e6, product, 2 * second - first + sign + rotation)]


def check_tones(floor_dbc=FLOOR_DBC):
    tone = if_peak(-30)
    floor = tone * 10 ** (floor_dbc / 20)
    return [(100e6, tone), (80e6, floor, 0.3), (120e6, floor / 2, 1.0), (140e6, floor / 3, 2.0)]


def write_runs(folder, skip=(), a1=A1, a3=A3, product_scale=1.0, rotation=0.0, floor_dbc=FLOOR_DBC):
    def single(level):
        return [(100e6, if_peak(level, a1, a3))]

    runs = {
        "low": receive_columns(-40, tones=single(-40)),
        "high": receive_columns(-10, tones=single(-10)),
        "check": receive_columns(-30, span=50e-9, tones=check_tones(floor_dbc)),
        "rf_off": receive_columns(-300),
        "leak_worst": receive_columns(-20, tones=single(-20), leak=WORST_LEAK),
        "detector": detector_columns(),
    }
    for name, level in zip(("two_tone_low", "two_tone_high"), model.TWO_TONE_LEVELS):
        runs[name] = receive_columns(level, span=50e-9,
                                     tones=two_tone_tones(level, a1, a3, product_scale, rotation))
    for name, columns in runs.items():
        if name not in skip:
            write_table(os.path.join(folder, f"{name}.txt"), columns)


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    write_runs(str(folder))
    return model.transistor_fit(str(folder), cells())


# ----------------------------------------------------------------------------
# Fit from the transistor tables
# ----------------------------------------------------------------------------
def test_input_and_load_recovered(fitted):
    parameters, info = fitted
    assert parameters["hin"] == pytest.approx(HIN, rel=1e-4)
    assert info["core_ma"] == pytest.approx(1e3 * CURRENT, rel=1e-6)
    assert parameters["drop_if"] == pytest.approx(DROP, rel=1e-6)
    assert parameters["r_if"] == pytest.approx(R_IF, rel=1e-6)
    assert parameters["f_if"] == pytest.approx(F_IF, rel=1e-6)


def test_polynomial_recovered(fitted):
    parameters, _ = fitted
    assert parameters["a1"] == pytest.approx(A1, rel=1e-4)
    assert parameters["a3"] == pytest.approx(A3, rel=1e-3)
    assert parameters["a2"] == 0


def test_leakage_recovered(fitted):
    parameters, info = fitted
    assert parameters["leak"] == pytest.approx(LEAK, rel=1e-4)
    assert parameters["leak_phase"] == pytest.approx(LEAK_PHASE, abs=1e-4)
    assert parameters["lo_peak"] == pytest.approx(0.447214, rel=1e-5)
    part = WORST_LEAK - LEAK * np.exp(1j * LEAK_PHASE)
    assert parameters["leak_mismatch"] == pytest.approx(abs(part), rel=1e-4)
    assert parameters["leak_mismatch_phase"] == pytest.approx(np.angle(part), abs=1e-4)
    carrier = if_peak(-20)
    assert info["leak_worst_dbc"] == pytest.approx(spectrum.db(abs(WORST_LEAK) / carrier), abs=1e-3)
    assert info["leak_free_dbc"] == pytest.approx(spectrum.db(LEAK / carrier), abs=1e-3)


def test_detector_recovered(fitted):
    parameters, info = fitted
    assert parameters["k_det"] == pytest.approx(K_DET, rel=5e-3)
    assert parameters["det_offset"] == pytest.approx(DET_OFFSET, abs=2e-5)
    assert parameters["tau_det"] == pytest.approx(TAU_DET, rel=0.01)
    assert info["det_10mv_mv"] == pytest.approx(1e3 * (K_DET * 50e-6 + DET_OFFSET), rel=5e-3)


def test_transistor_figures(fitted):
    _, info = fitted
    assert info["cg_tran_db"] == pytest.approx(spectrum.db(if_peak(-30) / (fit.emf(-30) / 2)), abs=1e-4)
    assert info["iip3_wide_tran_dbm"] == pytest.approx(IIP3, abs=0.1)
    assert info["iip3_compression_dbm"] == pytest.approx(IIP3, abs=0.05)
    assert info["compression_model_db"] == pytest.approx(info["compression_tran_db"], abs=1e-3)
    compression = 20 * math.log10(if_peak(-10) / fit.emf(-10) / (if_peak(-40) / fit.emf(-40)))
    assert info["compression_tran_db"] == pytest.approx(compression, abs=1e-4)
    assert info["compression_tran_db"] < 0


def test_expansion_keeps_its_sign():
    gates = [HIN * fit.emf(level) / 2 for level in (-40, -10)]
    currents = [A1 * gate - 3 / 16 * A3 * gate ** 3 for gate in gates]
    a1, a3 = fit.polynomial(gates, currents)
    assert a1 == pytest.approx(A1, rel=1e-9)
    assert a3 == pytest.approx(-A3, rel=1e-9)


def test_cubic_from_two_tone_known_answer():
    gate_low, gate_tone = HIN * fit.emf(-40) / 2, HIN * fit.emf(-30) / 2
    current_low = A1 * gate_low + 3 / 16 * A3 * gate_low ** 3
    im3 = fit.cubic_im3(A1, A3, gate_tone)
    a1, a3 = fit.cubic_from_two_tone(gate_low, current_low, gate_tone, im3, compressive=True)
    assert a1 == pytest.approx(A1, rel=1e-9)
    assert a3 == pytest.approx(A3, rel=1e-9)


def test_cubic_from_two_tone_scales_and_signs():
    gate_low, gate_tone = HIN * fit.emf(-40) / 2, HIN * fit.emf(-30) / 2
    current_low = A1 * gate_low
    base = fit.cubic_from_two_tone(gate_low, current_low, gate_tone, -60, compressive=True)[1]
    louder = fit.cubic_from_two_tone(gate_low, current_low, gate_tone, -60 + 20 * math.log10(2),
                                     compressive=True)[1]
    expanding = fit.cubic_from_two_tone(gate_low, current_low, gate_tone, -60, compressive=False)[1]
    assert base < 0 < expanding
    assert louder / base == pytest.approx(2, rel=1e-3)
    assert expanding == pytest.approx(-base, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0, 1e-4, 0.01, -60), (1e-3, 1e-4, -0.01, -60),
                                       (1e-3, 1e-4, 0.01, float("nan"))])
def test_cubic_from_two_tone_refuses_bad_input(arguments):
    with pytest.raises(MeasureError):
        fit.cubic_from_two_tone(*arguments, compressive=True)


def test_if_current_inverts_the_model():
    current = 1e-3
    amplitude = 2 / math.pi * R_IF / 2 * fit.pole_gain(100e6, F_IF) * current
    assert fit.if_current(amplitude, R_IF, F_IF) == pytest.approx(current, rel=1e-12)


# ----------------------------------------------------------------------------
# Settled two-tone
# ----------------------------------------------------------------------------
def test_two_tone_figures(fitted):
    _, info = fitted
    for level in model.TWO_TONE_LEVELS:
        name = model.level_name(level)
        expected = fit.cubic_im3(A1, A3, HIN * fit.emf(level) / 2)
        assert info[f"im3_tran_{name}_dbc"] == pytest.approx(expected, abs=0.01)
        assert info[f"im3_floor_{name}_dbc"] == pytest.approx(FLOOR_DBC + max(0, -30 - level), abs=0.01)
        assert info[f"im3_floor_at_limit_{name}_dbc"] == 2 * (level + 3) - 10
        assert abs(info[f"im3_phase_{name}_lower_deg"]) == pytest.approx(180, abs=0.1)
    assert info["im3_floor_m30_dbc"] == pytest.approx(FLOOR_DBC, abs=0.01)
    assert info["im3_slope"] == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_of_either_sign_recovered(tmp_path, a3):
    write_runs(str(tmp_path), a3=a3)
    parameters, info = model.transistor_fit(str(tmp_path), cells())
    assert parameters["a3"] == pytest.approx(a3, rel=0.02)
    assert info["iip3_wide_tran_dbm"] == pytest.approx(IIP3, abs=0.1)


def test_doubled_products_lower_the_iip3_by_3_db(tmp_path):
    write_runs(str(tmp_path), product_scale=2.0)
    _, info = model.transistor_fit(str(tmp_path), cells())
    assert info["iip3_wide_tran_dbm"] == pytest.approx(IIP3 - 10 * math.log10(2), abs=0.05)


def test_swapped_sign_against_compression_fails(tmp_path):
    write_runs(str(tmp_path), rotation=np.pi)
    with pytest.raises(MeasureError, match="compress"):
        model.transistor_fit(str(tmp_path), cells())


def test_floor_above_the_product_fails(tmp_path):
    write_runs(str(tmp_path), floor_dbc=-75)
    with pytest.raises(MeasureError, match="floor"):
        model.transistor_fit(str(tmp_path), cells())


@pytest.mark.parametrize("sign", [1, -1])
def test_rotations_of_a_memoryless_cubic(sign):
    time = np.arange(0, 50e-9, 10e-12)
    signal = 0.01 * np.cos(2 * np.pi * 100e6 * time + 0.4) + 0.01 * np.cos(2 * np.pi * 120e6 * time + 1.1)
    signal = signal + sign * 50 * signal ** 3
    rotations = fit.im3_rotations(time, signal, 100e6, 120e6)
    for rotation in rotations:
        assert abs(fit.wrapped(math.radians(rotation - (0 if sign > 0 else 180)))) < math.radians(0.1)
    assert fit.cubic_sign(rotations, 30) == sign


@pytest.mark.parametrize("rotations", [[0, 180], [180, 0], [90, 85], [0, 70]])
def test_unclear_or_split_sign_fails(rotations):
    with pytest.raises(MeasureError):
        fit.cubic_sign(rotations, 30)


@pytest.mark.parametrize("rotations, sign", [([10, -50, 5], 1), ([170, -130, 180], -1)])
def test_sign_within_the_margin(rotations, sign):
    assert fit.cubic_sign(rotations, 30) == sign


def test_floor_carried_to_other_levels():
    assert fit.floor_at(-34, -90, -30) == -86
    assert fit.floor_at(-26, -90, -30) == -90


def test_settled_iip3_known_answer():
    iip3, slope = fit.settled_iip3([-34, -26], [-80, -64], [-95, -99], -3, 0.3)
    assert iip3 == pytest.approx(6)
    assert slope == pytest.approx(3)


@pytest.mark.parametrize("levels, im3, floors", [
    ([-34, -26], [-80, -72], [-95, -99]),      # slope 2
    ([-34, -26], [-80, -56], [-95, -99]),      # slope 4
    ([-26, -34], [-72, -80], [-95, -99]),      # slope 2, levels in the other order
    ([-34, -26], [-80, -64], [-85, -99]),      # 5 dB over its floor
    ([-34, -26], [-60, -44], [-71, -99]),      # floor within 10 dB of the product at the limit
    ([-34, -34], [-80, -80], [-95, -99]),      # one level
    ([-34, -26], [-80, float("nan")], [-95, -99]),
])
def test_settled_iip3_refuses(levels, im3, floors):
    with pytest.raises(MeasureError):
        fit.settled_iip3(levels, im3, floors, -3, 0.3)


def test_mismatch_part_is_the_difference():
    worst, free = 3e-3 * np.exp(1j * 0.5), 10e-6 * np.exp(-1j * 2.0)
    size, phase = fit.mismatch_leakage(worst, free)
    assert size * np.exp(1j * phase) == pytest.approx(worst - free, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.mismatch_leakage(free, free)


# ----------------------------------------------------------------------------
# Mismatch header
# ----------------------------------------------------------------------------
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def corner_header(mos="mos_ss", passive="wcs"):
    return (f"* run at ss_cold\n.lib {MODELS}/cornerMOSlv.lib {mos}\n.lib {MODELS}/cornerMOShv.lib {mos}\n"
            f".lib {MODELS}/cornerRES.lib res_{passive}\n.lib {MODELS}/cornerCAP.lib cap_{passive}\n"
            f".lib {MODELS}/cornerHBT.lib hbt_{passive}\n.lib {MODELS}/cornerDIO.lib dio_ss\n"
            ".option seed=1 method=gear reltol=1e-4\n.temp -40\n.param vdd=1.08\n")


def test_mismatch_header_switches_every_section():
    text = model.mismatch_header(corner_header(), 13)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=13 method=gear reltol=1e-4" in text
    assert ".temp -40" in text


@pytest.mark.parametrize("change", [("cornerCAP.lib cap_wcs\n", ""), ("seed=1 ", ""),
                                    ("mos_ss\n", "mos_ss_mismatch\n")])
def test_mismatch_header_refuses(change):
    with pytest.raises(MeasureError):
        model.mismatch_header(corner_header().replace(*change, 1), 13)


# ----------------------------------------------------------------------------
# Detector pieces
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False])
def test_settling_both_directions(rising):
    time = np.arange(0, 300e-9, 20e-12)
    start, stop = (0.0, 0.05) if rising else (0.05, 0.0)
    wave = np.where(time < 100e-9, start, stop + (start - stop) * np.exp(-(time - 100e-9) / 30e-9))
    assert fit.settling(time, wave, 100e-9, start, stop) == pytest.approx(30e-9, rel=0.01)


def test_detector_law_needs_two_levels():
    with pytest.raises(MeasureError):
        fit.detector_law([50e-6, 50e-6], [0.01, 0.01])


def test_detector_falling_with_power_fails():
    with pytest.raises(MeasureError):
        fit.detector_law([0, 50e-6, 200e-6], [0.01, 0.0, -0.03])


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def test_shunt_capacitance_from_core_only():
    assert fit.if_shunt_capacitance(cells()) == pytest.approx(SHUNT, rel=1e-9)


@pytest.mark.parametrize("corner, scale", [("cap_typ", 1.0), ("cap_bcs", 0.9), ("cap_wcs", 1.1)])
def test_cap_corner_from_header(corner, scale):
    header = ("* ss_cold\n.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs\n"
              f".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {corner}\n")
    assert fit.cap_corner(header) == scale


@pytest.mark.parametrize("header", ["* no corner\n.temp 27\n", ".lib /x/cornerCAP.lib cap_odd\n"])
def test_header_without_cap_corner_fails(header):
    with pytest.raises(MeasureError):
        fit.cap_corner(header)


def test_core_without_shunt_fails():
    text = cells().replace("X20 if_n if_p cap_cmim", "X20 if_n drain_p cap_cmim")
    with pytest.raises(MeasureError):
        fit.if_shunt_capacitance(text)


def test_spice_numbers():
    assert fit.spice_number("14u") == pytest.approx(14e-6)
    assert fit.spice_number("1.5e-5") == pytest.approx(1.5e-5)
    assert fit.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        fit.spice_number("u14")


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["low", "check", "rf_off", "detector", "two_tone_low", "two_tone_high",
                                     "leak_worst"])
def test_missing_run_fails(tmp_path, missing):
    write_runs(str(tmp_path), skip=(missing,))
    with pytest.raises(MeasureError):
        model.transistor_fit(str(tmp_path), cells())


def test_garbled_run_fails(tmp_path):
    write_runs(str(tmp_path), skip=("high",))
    shutil.copy(os.path.join(CASES, "model_garbled.txt"), tmp_path / "high.txt")
    with pytest.raises(MeasureError):
        model.transistor_fit(str(tmp_path), cells())


def test_run_without_gate_vectors_fails(tmp_path):
    write_runs(str(tmp_path), skip=("low",))
    columns = receive_columns(-40)
    del columns["v(xdut.xanalog.rf_gp)"]
    write_table(tmp_path / "low.txt", columns)
    with pytest.raises(MeasureError):
        model.transistor_fit(str(tmp_path), cells())


def test_run_without_if_tone_fails(tmp_path):
    write_runs(str(tmp_path), skip=("low",))
    write_table(tmp_path / "low.txt", receive_columns(-40, tones=[(100e6, 0.0)]))
    with pytest.raises(MeasureError):
        model.transistor_fit(str(tmp_path), cells())


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
MISMATCH       = 400e-6
MISMATCH_PHASE = -2.2


def chosen_parameters():
    return {"hin": HIN, "a1": A1, "a2": 0.0, "a3": A3, "r_if": R_IF, "f_if": F_IF, "drop_if": DROP,
            "f_lo": 5.1e9, "leak": LEAK, "leak_phase": LEAK_PHASE, "leak_mismatch": MISMATCH,
            "leak_mismatch_phase": MISMATCH_PHASE, "lo_peak": 0.447214, "k_det": K_DET,
            "det_offset": DET_OFFSET, "tau_det": TAU_DET, "cmp_offset": 0.0}


def test_parameter_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_parameters(path, chosen_parameters(), header=["test"])
    assert fit.read_parameters(path) == pytest.approx(chosen_parameters(), rel=1e-9)


@pytest.mark.parametrize("change", ["unknown", "repeated", "missing", "garbled"])
def test_bad_parameter_file_fails(tmp_path, change):
    path = tmp_path / "params.txt"
    fit.write_parameters(path, chosen_parameters())
    lines = path.read_text().splitlines(keepends=True)
    if change == "unknown":
        lines.append("a4 0.1\n")
    elif change == "repeated":
        lines.append(lines[0])
    elif change == "missing":
        lines.pop(3)
    else:
        lines[1] = "a1 zero\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError):
        fit.read_parameters(path)


def test_writer_refuses_second_order_term(tmp_path):
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "params.txt", dict(chosen_parameters(), a2=0.01))


def test_writer_refuses_missing_name(tmp_path):
    values = chosen_parameters()
    del values["tau_det"]
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "params.txt", values)


# ----------------------------------------------------------------------------
# Worst of the two simulators
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("worse", ["icarus", "verilator"])
def test_report_takes_the_worse_simulator(worse):
    better = "verilator" if worse == "icarus" else "icarus"
    figures = {"im3_dbc": -70.0, "im3_floor_dbc": -150.0, "im3_wide_m20_dbc": -70.0}
    results = {worse: dict(figures, cg_db=3.9, iip3_dbm=4.0),
               better: dict(figures, cg_db=3.6, iip3_dbm=5.0)}
    info = {"cg_tran_db": 3.5}
    report = model.report(chosen_parameters(), info, results)
    assert report["cg_error_db"] == pytest.approx(0.4)
    assert report["cg_model_db"] == pytest.approx(3.9)
    assert report["iip3_dbm"] == pytest.approx(4.0)
    assert report[f"iip3_{worse}_dbm"] == pytest.approx(4.0)
    assert report[f"im3_floor_{better}_dbc"] == pytest.approx(-150.0)


def write_model_tables(folder, simulator, iip3_dbm, floor_dbc=-200.0):
    """Model outputs: a -30 dBm tone, its floor run, and two-tones whose IM3 follows this IIP3."""
    def table(name, stop_ns, tones):
        time = 20e-9 + np.arange(int(round((stop_ns - 20) / 5e-3)) + 1) * 5e-12
        signal = sum(sine(time, amplitude, frequency) for frequency, amplitude in tones)
        write_table(os.path.join(folder, f"model_{simulator}_{name}.txt"), {"time": time, "if_diff": signal})

    tone = if_peak(-30)
    table("check", 60, [(100e6, tone)])
    table("floor", 1020, [(100e6, tone), (99e6, tone * 10 ** (floor_dbc / 20))])
    low, high = model.TWO_TONE_LEVELS
    for name, level, spacing, stop in (("narrow", -30, 1e6, 1020), ("wide_low", low, 20e6, 70),
                                       ("wide_high", high, 20e6, 70)):
        peak = if_peak(level)
        product = peak * 10 ** (2 * (level - iip3_dbm) / 20)
        table(name, stop, [(100e6, peak), (100e6 + spacing, peak), (100e6 - spacing, product),
                           (100e6 + 2 * spacing, product / 2)])


def test_model_figures_known_answer(tmp_path):
    write_model_tables(str(tmp_path), "icarus", 4.0)
    figures = model.model_figures(str(tmp_path), "icarus")
    assert figures["iip3_dbm"] == pytest.approx(4.0, abs=1e-3)
    assert figures["im3_dbc"] == pytest.approx(-68.0, abs=1e-3)
    for level in model.TWO_TONE_LEVELS:
        expected = 2 * (level - 4.0)
        assert figures[f"im3_wide_{model.level_name(level)}_dbc"] == pytest.approx(expected, abs=1e-3)
    assert figures["cg_db"] == pytest.approx(spectrum.db(if_peak(-30) / (fit.emf(-30) / 2)), abs=1e-4)
    assert figures["im3_floor_dbc"] == pytest.approx(-200.0, abs=0.01)


def test_model_floor_near_the_limit_fails(tmp_path):
    write_model_tables(str(tmp_path), "icarus", 4.0, floor_dbc=-60.0)
    with pytest.raises(MeasureError, match="floor"):
        model.model_figures(str(tmp_path), "icarus")


def test_disagreement_is_the_largest_difference():
    results = {"icarus": {"cg_db": 3.5, "iip3_dbm": 5.0, "im3_floor_dbc": -250.0},
               "verilator": {"cg_db": 3.52, "iip3_dbm": 4.9, "im3_floor_dbc": -261.0}}
    assert model.disagreement(results) == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# Decks and environment
# ----------------------------------------------------------------------------
def test_template_without_value_fails():
    template, settings = model.TRANSISTOR_RUNS["low"]
    with pytest.raises(MeasureError):
        model.fill(template, {name: value for name, value in settings.items() if name != "STOP"}, "x.txt")


def test_receive_template_filled():
    template, settings = model.TRANSISTOR_RUNS["two_tone_high"]
    text = model.fill(template, settings, "two_tone_high.txt")
    assert f".param prf2   = {model.TWO_TONE_LEVELS[1]}" in text and ".param frf2   = 5.22e+09" in text
    assert "tran 5p 150n 100n 5p" in text and "wrdata two_tone_high.txt" in text


@pytest.mark.parametrize("name", ["two_tone_low", "two_tone_high", "check"])
def test_product_windows_start_after_the_drift(name):
    settings = model.TRANSISTOR_RUNS[name][1]
    assert fit.spice_number(settings["START"]) >= 100e-9


def test_gain_check_level_is_no_fit_level():
    assert model.CHECK not in model.TWO_TONE_LEVELS + (model.LOW, model.HIGH)


def test_bench_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Model in Icarus and Verilator
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = str(tmp_path_factory.mktemp("icarus"))
    build = model.model_builds(folder)["icarus"]
    model.run_jobs([("build_icarus", build, model.build_failed)], folder)
    parameters = os.path.join(folder, "params.txt")
    fit.write_parameters(parameters, dict(chosen_parameters(), a3=-0.6))
    return folder, parameters


def run_model(folder, parameters, simulator, name, power_dbm, second=None, stop_ns=60):
    stimulus = {"vdd": "1.2", "lo_amp": "0.447214", "rf_amp": f"{fit.emf(power_dbm) / 2:.9g}",
                "rf_freq": "5.2e9", "start_ns": "20", "stop_ns": f"{stop_ns:g}"}
    if second:
        stimulus.update(rf2_amp=stimulus["rf_amp"], rf2_freq=f"{second:.9g}")
    table = os.path.join(folder, f"{simulator}_{name}.txt")
    command = model.model_command(folder, simulator, parameters, table, stimulus)
    model.run_jobs([(f"{simulator}_{name}", command, model.model_failed)], folder)
    return spectrum.load(table, ["if_diff"])


def test_model_polynomial_recovered_from_its_own_output(icarus):
    """a1 and a3 from the model's IF at -40 and -10 dBm, within 0.1 % and 1 %."""
    folder, parameters = icarus
    gates, currents = [], []
    for level in (-40, -10):
        column = spectrum.trimmed(run_model(folder, parameters, "icarus", f"tone{-level}", level),
                                  [100e6, 5.1e9, 5.2e9])
        amplitude = spectrum.tone(column["time"], column["if_diff"], 100e6)
        gates.append(HIN * fit.emf(level) / 2)
        currents.append(fit.if_current(amplitude, R_IF, F_IF))
    a1, a3 = fit.polynomial(gates, currents)
    assert a1 == pytest.approx(A1, rel=1e-3)
    assert a3 == pytest.approx(-0.6, rel=0.01)


def test_model_im3_is_the_cubic(icarus):
    """IM3 at 20 MHz spacing within 0.1 dB of (3/16) a3 X^2 / a1, after the IF pole."""
    folder, parameters = icarus
    column = spectrum.trimmed(run_model(folder, parameters, "icarus", "wide", -30, 5.22e9, 70),
                              [100e6, 120e6, 20e6])
    time, signal = column["time"], column["if_diff"]
    upper = spectrum.tone(time, signal, 140e6) / spectrum.tone(time, signal, 120e6)
    expected = fit.cubic_im3(A1, -0.6, HIN * fit.emf(-30) / 2)
    pole = fit.pole_gain(140e6, F_IF) / fit.pole_gain(120e6, F_IF)
    assert spectrum.db(upper) == pytest.approx(expected + spectrum.db(pole), abs=0.1)


def test_model_leakage_exact(icarus):
    folder, parameters = icarus
    column = spectrum.trimmed(run_model(folder, parameters, "icarus", "leak", -300), [5.1e9])
    time = column["time"]
    leak = fit.phasor(time, column["if_diff"], 5.1e9)
    lo = fit.phasor(time, np.sin(2 * np.pi * 5.1e9 * time), 5.1e9)
    worst = LEAK * np.exp(1j * LEAK_PHASE) + MISMATCH * np.exp(1j * MISMATCH_PHASE)
    assert abs(leak) == pytest.approx(abs(worst), rel=1e-3)
    assert fit.wrapped(np.angle(leak) - np.angle(lo)) == pytest.approx(np.angle(worst), abs=2e-3)


def test_model_stops_on_missing_parameter(icarus, tmp_path):
    folder, parameters = icarus
    broken = tmp_path / "broken.txt"
    broken.write_text("".join(line for line in open(parameters) if not line.startswith("a3 ")))
    with pytest.raises(MeasureError):
        run_model(folder, str(broken), "icarus", "broken", -30)


def test_verilator_matches_icarus(icarus, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder, parameters = icarus
    build = model.model_builds(str(tmp_path))["verilator"]
    model.run_jobs([("build_verilator", build, model.build_failed)], str(tmp_path))
    shutil.copy(os.path.join(folder, "model_tb.vvp"), tmp_path)
    first = run_model(str(tmp_path), parameters, "icarus", "agree", -20)
    second = run_model(str(tmp_path), parameters, "verilator", "agree", -20)
    assert np.max(np.abs(first["if_diff"] - second["if_diff"])) < 1e-9


def test_model_leakage_follows_the_bias(icarus):
    """Worst-sample leakage with gm_en at 1, the mismatch-free part alone while the self-test holds it at 0."""
    folder, parameters = icarus
    stimulus = {"vdd": "1.2", "lo_amp": "0.447214", "rf_amp": "0", "start_ns": "20", "stop_ns": "260",
                "test_ns": "100"}
    table = os.path.join(folder, "icarus_gated.txt")
    command = model.model_command(folder, "icarus", parameters, table, stimulus)
    model.run_jobs([("icarus_gated", command, model.model_failed)], folder)
    column = spectrum.load(table, ["if_diff"])
    time = column["time"]
    lo = fit.phasor(time, np.sin(2 * np.pi * 5.1e9 * time), 5.1e9)

    def leakage(start, stop):
        inside = (time >= start - 1e-15) & (time < stop - 1e-15)
        return fit.phasor(time[inside], column["if_diff"][inside], 5.1e9) * abs(lo) / lo

    free = LEAK * np.exp(1j * LEAK_PHASE)
    part = MISMATCH * np.exp(1j * MISMATCH_PHASE)
    assert leakage(40e-9, 100e-9) == pytest.approx(free + part, rel=2e-3)
    assert leakage(170e-9, 210e-9) == pytest.approx(free, rel=2e-3)
