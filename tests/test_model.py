# -----------------------------------------------------------------------------
# test_model.py    Model fits on known answers, and the compiled model
# -----------------------------------------------------------------------------
import math
import os
import shutil

import numpy as np
import pytest

from pepcap import measure, model
from pepcap.model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# ---------------------------------------------------------------- array line
@pytest.mark.parametrize("capacitance", [{0: 500e-15, 15: 734e-15}, {15: 734e-15, 0: 500e-15}])
def test_line_through_codes_0_and_15_in_both_orders(capacitance):
    offset, step = model.fit_line(capacitance)
    assert offset == pytest.approx(500e-15)
    assert step == pytest.approx(15.6e-15)


def test_half_weight_bit_moves_code_7():
    # bit 3 of four units: codes 0 and 15 hold 32 and 43 units, code 7 holds 39
    offset, step = model.fit_line({0: 32.0, 15: 43.0})
    assert 20 * math.log10(39 / (offset + 7 * step)) == pytest.approx(0.42, abs=0.01)


@pytest.mark.parametrize("capacitance", [{0: 1.0}, {0: 1.0, 7: 2.0}, {0: 1.0, 15: float("nan")}])
def test_line_refuses_missing_or_garbled_codes(capacitance):
    with pytest.raises(ModelError):
        model.fit_line(capacitance)


# ---------------------------------------------------------------- OTA
def two_poles(frequency, a0, fp1, fp2):
    s = 1j * frequency
    return -a0 / ((1 + s / fp1) * (1 + s / fp2))


def test_ota_fit_recovers_gain_and_poles():
    frequency = np.logspace(0, 9, 181)
    fit = model.fit_ota(frequency, two_poles(frequency, 1e4, 400.0, 20e6))
    assert fit["a0"] == pytest.approx(1e4, rel=1e-3)
    assert fit["fp1"] == pytest.approx(400.0, rel=0.01)
    assert fit["fp2"] == pytest.approx(20e6, rel=0.05)


def test_ota_fit_tells_poles_apart():
    frequency = np.logspace(0, 9, 181)
    near = model.fit_ota(frequency, two_poles(frequency, 1e4, 400.0, 10e6))
    far = model.fit_ota(frequency, two_poles(frequency, 1e4, 400.0, 40e6))
    assert far["fp2"] / near["fp2"] == pytest.approx(4, rel=0.1)


def test_ota_fit_refuses_sweep_that_starts_above_the_pole():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(ModelError):
        model.fit_ota(frequency, two_poles(frequency, 1e4, 400.0, 20e6))


def test_ota_fit_refuses_gain_below_one():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(ModelError):
        model.fit_ota(frequency, two_poles(frequency, 0.5, 400.0, 20e6))


# ---------------------------------------------------------------- input capacitance
def test_input_capacitance_at_100_khz():
    frequency = np.logspace(0, 8, 161)
    susceptance = 2 * math.pi * frequency * 1.0e-12
    susceptance[frequency < 1e3] *= -1       # a pole's feedback near the low end
    assert model.input_capacitance(frequency, susceptance) == pytest.approx(1.0e-12, rel=1e-6)


def test_input_capacitance_refuses_short_sweep():
    frequency = np.logspace(0, 4, 81)
    with pytest.raises(ModelError):
        model.input_capacitance(frequency, frequency)


# ---------------------------------------------------------------- noise
def test_noise_fit_recovers_three_terms():
    frequency = np.logspace(1, 4.6, 145)
    sw, kf, k2 = 1e-15, 2.6e-12, 5e-11
    density = np.sqrt(sw + kf / frequency + k2 / frequency ** 2)
    fit = model.fit_noise(frequency, density)
    assert fit["sw"] == pytest.approx(sw, rel=0.01)
    assert fit["kf"] == pytest.approx(kf, rel=0.01)
    assert fit["k2"] == pytest.approx(k2, rel=0.01)


def test_noise_fit_refuses_a_density_that_is_not_positive():
    frequency = np.logspace(1, 4.6, 145)
    density = np.full_like(frequency, 3e-8)
    density[10] = 0
    with pytest.raises(ModelError):
        model.fit_noise(frequency, density)


# ---------------------------------------------------------------- cubic term
@pytest.mark.parametrize("a3", [-0.02, 0.02])
def test_cubic_from_a_known_distortion(a3):
    time = np.arange(0, 4e-3, 1e-6)
    linear = 0.5 * np.sin(2 * math.pi * 1e3 * time + 0.7)
    out = 0.9 + linear + a3 * linear ** 3
    first, phase, _ = measure.tone(time, out, 1e3, 2)
    third, third_phase, _ = measure.tone(time, out, 3e3, 6)
    assert model.cubic(first, phase, third, third_phase) == pytest.approx(a3, rel=0.02)


def test_cubic_refuses_no_fundamental():
    with pytest.raises(ModelError):
        model.cubic(0.0, 0.0, 1e-3, 0.0)


# ---------------------------------------------------------------- parameter file
def test_parameter_file_reads_back():
    record = model.read_parameters(os.path.join(CASES, "model_tt.json"))
    assert record["corner"] == "tt"
    assert record["parameters"]["cf_step"] == pytest.approx(15.591e-15)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing_parameter.json", "model_absent.json"])
def test_parameter_file_refuses_garbled_or_missing(name):
    with pytest.raises(ModelError):
        model.read_parameters(os.path.join(CASES, name))


def test_block_tables_missing(tmp_path):
    with pytest.raises(ModelError):
        model.read_blocks(str(tmp_path))


def test_bench_without_a_run_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model", "bench"]) == 1
    assert model.main(["model"]) == 2


# ---------------------------------------------------------------- compiled model
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    return model.compile_model(ROOT, str(tmp_path_factory.mktemp("osdi")))


def test_model_gain_and_noise_known_answer(osdi, tmp_path):
    # a near-ideal OTA and servo corner far below 1 kHz: gain is Cmic / Cf(7),
    # and white noise alone reads back as its own density at the source
    record = model.read_parameters(os.path.join(CASES, "model_tt.json"))
    parameters = dict(record["parameters"], a0=1e7, k2=0.0, kf=0.0, sw=1e-15, a3=0.0)
    model.run_model(str(tmp_path), "known", osdi, parameters, 1.8, model.MODEL_CHECK)
    gain = model.read_value(str(tmp_path / "model_gain.txt"), "gain")
    cf = parameters["cf0"] + 7 * parameters["cf_step"]
    assert 20 * math.log10(gain) == pytest.approx(20 * math.log10(model.CMIC / cf), abs=0.01)
    table = measure.read_table(str(tmp_path / "model_noise.txt"), ["frequency", "density"])
    at_1k = np.interp(3.0, np.log10(table["frequency"]), table["density"])
    assert at_1k == pytest.approx(math.sqrt(1e-15), rel=0.02)


def test_model_code_moves_gain(osdi, tmp_path):
    record = model.read_parameters(os.path.join(CASES, "model_tt.json"))
    gains = {}
    for code in (0, 15):
        model.run_model(str(tmp_path), f"code{code}", osdi, record["parameters"], 1.8, model.MODEL_CHECK, code=code)
        gains[code] = model.read_value(str(tmp_path / "model_gain.txt"), "gain")
    parameters = record["parameters"]
    expected = (parameters["cf0"] + 15 * parameters["cf_step"]) / parameters["cf0"]
    assert gains[0] / gains[15] == pytest.approx(expected, rel=0.01)


def test_openvaf_failure_is_an_error(tmp_path):
    source = tmp_path / "model"
    source.mkdir()
    (source / "pepcap.va").write_text("module broken(\n")
    with pytest.raises(ModelError):
        model.compile_model(str(tmp_path), str(tmp_path))


def test_model_passband_known_answer(osdi, tmp_path):
    # servo corner gms cz / (2 pi cs cf0), OTA loop bandwidth a0 fp1 cf0 / Ctot
    parameters = model.read_parameters(os.path.join(CASES, "model_tt.json"))["parameters"]
    low, high = model.model_passband(str(tmp_path), osdi, parameters, 1.8)
    p = parameters
    assert low == pytest.approx(p["gms"] * p["cz"] / (2 * math.pi * p["cs"] * p["cf0"]), rel=0.05)
    total = model.CMIC + p["cf0"] + p["cg0"] + p["cz"] + p["cin"]
    assert high == pytest.approx(p["a0"] * p["fp1"] * p["cf0"] / total, rel=0.05)
