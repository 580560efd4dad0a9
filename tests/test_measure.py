# -----------------------------------------------------------------------------
# test_measure.py    Known answers for the bench measurements
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pepcap import measure
from pepcap.measure import MeasureError


def sampled(duration, step=1e-6):
    return np.arange(0, duration + step / 2, step)


# ---------------------------------------------------------------- tones

def test_tone_amplitude_and_mean():
    time = sampled(4e-3)
    signal = 0.9 + 0.1 * np.sin(2 * math.pi * 1e3 * time + 0.3)
    amplitude, phase, mean = measure.tone(time, signal, 1e3, 2)
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert phase == pytest.approx(0.3, abs=1e-3)
    assert mean == pytest.approx(0.9, rel=1e-6)


def test_tone_refuses_short_or_uneven_records():
    time = sampled(1.5e-3)
    with pytest.raises(MeasureError):
        measure.tone(time, np.sin(2 * math.pi * 1e3 * time), 1e3, 2)
    uneven = np.concatenate((sampled(1e-3), 1e-3 + sampled(3e-3, 2e-6)[1:]))
    with pytest.raises(MeasureError):
        measure.tone(uneven, np.sin(2 * math.pi * 1e3 * uneven), 1e3, 2)


def test_harmonic_distortion_known_mix():
    time = sampled(4e-3)
    phase = 2 * math.pi * 1e3 * time
    signal = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.005 * np.cos(3 * phase)
    assert measure.harmonic_distortion(time, signal, 1e3, 2) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-3)


# ---------------------------------------------------------------- settling

def test_settle_time_exponential():
    time = sampled(10e-3, 1e-6)
    signal = 0.9 - 0.5 * np.exp(-time / 1e-3)
    expected = 1e-3 * math.log(0.5 / 0.05)
    assert measure.settle_time(time, signal, 0.9, 0.05) == pytest.approx(expected, abs=2e-6)


def test_settle_time_fails_when_still_outside():
    time = sampled(1e-3)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time * 1000, 0.0, 0.05)


# ---------------------------------------------------------------- frequency

def band(frequency, low, high):
    s = 1j * frequency
    return -2 * (s / low) / (1 + s / low) / (1 + s / high)


def test_band_edges_first_order():
    frequency = np.logspace(-1, 7, 321)
    low, high = measure.band_edges(frequency, band(frequency, 10.0, 50e3), 1e3)
    assert low == pytest.approx(10.0, rel=0.01)
    assert high == pytest.approx(50e3, rel=0.01)


def test_band_edges_outside_sweep():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError):
        measure.band_edges(frequency, band(frequency, 30.0, 1e6), 1e3)


def resistive_loop(gain, source_resistance, load_resistance):
    tv = gain + source_resistance / load_resistance
    to_driver = (1 + gain) / source_resistance
    share = to_driver / (to_driver + 1 / load_resistance)
    return tv, share


def test_loop_gain_resistive_divider():
    tv, share = resistive_loop(50.0, 2e3, 8e3)
    assert measure.loop_gain(np.array([tv]), np.array([share]))[0].real == pytest.approx(50 * 8 / 10, rel=1e-9)


def test_loop_gain_unloaded_driver_side():
    assert measure.loop_gain(np.array([40.0]), np.array([1.0]))[0].real == pytest.approx(40.0)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / (1 + s / first) / (1 + s / second)


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 9, 1801)
    loop = two_pole(frequency, 1e4, 100.0, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    exact = np.abs(loop) - 1
    index = np.argmin(np.abs(exact))
    expected = 180 + math.degrees(-math.atan(frequency[index] / 100) - math.atan(frequency[index] / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60
    assert crossing == pytest.approx(frequency[index], rel=0.02)


def test_phase_margin_positive_feedback_is_negative():
    frequency = np.logspace(0, 9, 1801)
    margin, _ = measure.phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e6))
    assert margin < 0


def test_phase_margin_needs_gain_above_one():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 100.0, 1e6))


# ---------------------------------------------------------------- noise and codes

def test_integrated_rms_white_and_flicker():
    frequency = np.logspace(1, math.log10(40e3), 400)
    white = np.full_like(frequency, 1e-8)
    assert measure.integrated_rms(frequency, white, 20, 20e3) == pytest.approx(1e-8 * math.sqrt(19980), rel=1e-3)
    flicker = 1e-7 / np.sqrt(frequency)
    expected = 1e-7 * math.sqrt(math.log(1000))
    assert measure.integrated_rms(frequency, flicker, 20, 20e3) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, expected_db", [(31.5, -39.4), (100.0, -19.1), (1e3, 0.0), (10e3, -2.5)])
def test_a_weighting_table(frequency, expected_db):
    # values from the weighting table of IEC 61672-1
    assert 10 * math.log10(measure.a_weighting(frequency)) == pytest.approx(expected_db, abs=0.15)


def test_a_weighting_refuses_zero_frequency():
    with pytest.raises(MeasureError):
        measure.a_weighting([0.0, 1e3])


def test_integrated_rms_band_outside_sweep():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        measure.integrated_rms(frequency, np.ones_like(frequency), 20, 20e3)


def linear_codes(low_step, high_step):
    gains = [7.7 - low_step * code for code in range(8)]
    gains += [gains[7] - high_step * (code - 7) for code in range(8, 16)]
    return gains


@pytest.mark.parametrize("low_step, high_step", [(0.25, 0.2), (0.2, 0.25)])
def test_code_steps_picks_least_span_and_largest_step(low_step, high_step):
    span, step = measure.code_steps(linear_codes(low_step, high_step))
    assert span == pytest.approx(min(7 * low_step, 8 * high_step))
    assert step == pytest.approx(max(low_step, high_step))


def test_code_steps_reversed_order_has_no_span():
    span, _ = measure.code_steps(list(reversed(linear_codes(0.2, 0.2))))
    assert span < 0


# ---------------------------------------------------------------- tables

def test_read_table_flaws(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(out)\n 0 0.9\n 1e-6 nan\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled, ["time", "v(out)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(out)\n 0\n")
    with pytest.raises(MeasureError):
        measure.read_table(short, ["time", "v(out)"])
    good = tmp_path / "good.txt"
    good.write_text(" time v(out)\n 0 0.9\n")
    with pytest.raises(MeasureError):
        measure.read_table(good, ["time", "v(src)"])


def test_phase_margin_referred_to_peak_gain():
    frequency = np.logspace(0, 9, 1801)
    highpass = ((1j * frequency / 5.0) / (1 + 1j * frequency / 5.0)) ** 2
    plain, _ = measure.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    margin, _ = measure.phase_margin(frequency, highpass * two_pole(frequency, 1e4, 100.0, 1e6))
    assert margin == pytest.approx(plain, abs=0.5)
