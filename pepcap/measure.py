# -----------------------------------------------------------------------------
# measure.py    Figures from the benches' data files
# -----------------------------------------------------------------------------
"""Figures computed from the tables that the benches write with wrdata.

Every function raises MeasureError where its input cannot give a figure,
so a bench never prints a value that was not measured.
"""
import math

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables

def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path} has no column {name} (has {' '.join(header)})")
        table[name] = data[:, header.index(name)]
    return table


def complex_column(table, name):
    return table[name] + 1j * table[name + "_im"] if name + "_im" in table else table[name]


# ---------------------------------------------------------------- transient

def tone(time, signal, frequency, cycles):
    """Amplitude, phase and mean of one tone over the last whole cycles.

    The record must be uniformly sampled (linearize) and hold at least
    the requested number of cycles.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.size != signal.size:
        raise MeasureError("record too short or columns of unequal length")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("record is not uniformly sampled")
    period = 1.0 / frequency
    count = int(round(cycles * period / step.mean()))
    if count > time.size or abs(count * step.mean() - cycles * period) > 0.5 * step.mean():
        raise MeasureError(f"record holds fewer than {cycles} cycles or no whole number of samples a window")
    window_time = time[-count:]
    window = signal[-count:]
    phase = 2 * math.pi * frequency * window_time
    in_phase = 2 * np.mean(window * np.sin(phase))
    quadrature = 2 * np.mean(window * np.cos(phase))
    return math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), float(np.mean(window))


def harmonic_distortion(time, signal, frequency, cycles, harmonics=9):
    """THD in percent from harmonics 2 to `harmonics` over the last whole cycles."""
    fundamental = tone(time, signal, frequency, cycles)[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(tone(time, signal, order * frequency, cycles * order)[0] ** 2
                for order in range(2, harmonics + 1))
    return 100.0 * math.sqrt(power) / fundamental


def window_mean(time, signal, start, stop):
    """Mean of a signal over start to stop, which the record must cover."""
    if start >= stop or time[0] > start or time[-1] < stop:
        raise MeasureError(f"record {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:g} s to {stop:g} s")
    return float(np.mean(signal[inside]))


def settle_time(time, signal, target, tolerance):
    """First time after which |signal - target| stays within tolerance to the end.

    target may be a scalar or an array of the signal's length. Raises when the
    record ends outside the band.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - target)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("signal is still outside its band at the end of the record")
    return float(time[last + 1])


# ---------------------------------------------------------------- frequency

def band_edges(frequency, gain, reference_frequency):
    """Low and high -3 dB frequencies of |gain| about its value at reference_frequency.

    Interpolated in log frequency. Raises when an edge lies outside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(np.asarray(gain)))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if not frequency[0] < reference_frequency < frequency[-1]:
        raise MeasureError("reference frequency lies outside the sweep")
    log_frequency = np.log10(frequency)
    reference = np.interp(math.log10(reference_frequency), log_frequency, magnitude_db)
    below = magnitude_db - (reference - 3.0103)
    centre = int(np.searchsorted(frequency, reference_frequency))
    low = high = None
    for index in range(centre - 1, 0, -1):
        if below[index] >= 0 > below[index - 1]:
            low = _crossing(log_frequency, below, index - 1)
            break
    for index in range(centre, frequency.size - 1):
        if below[index] >= 0 > below[index + 1]:
            high = _crossing(log_frequency, below, index)
            break
    if low is None or high is None:
        raise MeasureError("a -3 dB edge lies outside the sweep")
    return 10 ** low, 10 ** high


def _crossing(x, y, index):
    return x[index] + (x[index + 1] - x[index]) * (0 - y[index]) / (y[index + 1] - y[index])


def loop_gain(tv, share):
    """Loop gain from the two injections of the general feedback theorem.

    tv is -v(driver side) / v(load side) with the series voltage source
    driven; share is the part of the injected current that flows into the
    driver side with the current source driven. Written without Ti =
    share / (1 - share), so a load that draws no current is no singularity.
    """
    tv = np.asarray(tv, dtype=complex)
    share = np.asarray(share, dtype=complex)
    loop = (tv * share - (1 - share)) / ((2 + tv) * (1 - share) + share)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is not finite")
    return loop


def phase_margin(frequency, loop):
    """Phase margin in degrees at the last unity crossing of a negative-feedback loop.

    The phase is unwrapped over the sweep and referred to the frequency of
    largest |loop|, where it must lie between -270 and +90 degrees. Raises
    where |loop| never falls through one.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    reference = int(np.argmax(magnitude))
    phase -= 360.0 * math.floor((phase[reference] + 270.0) / 360.0)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through one")
    index = falls[-1]
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    share = (0 - log_magnitude[index]) / (log_magnitude[index + 1] - log_magnitude[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    crossing = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    return 180.0 + crossing_phase, crossing


def integrated_rms(frequency, density, start, stop):
    """RMS of a noise density (per root hertz) integrated from start to stop.

    The density is interpolated in log-log at the band edges.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("noise sweep does not rise or holds a density that is not positive")
    if frequency[0] > start or frequency[-1] < stop:
        raise MeasureError("noise sweep does not span the band")
    log_frequency = np.log10(frequency)
    log_density = np.log10(density)
    edges = [10 ** np.interp(math.log10(edge), log_frequency, log_density) for edge in (start, stop)]
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    return math.sqrt(np.trapezoid(power, grid))


def a_weighting(frequency):
    """A-weighting as a power ratio, 1 at 1 kHz (IEC 61672-1, frequency weightings)."""
    f2 = np.asarray(frequency, dtype=float) ** 2
    if np.any(f2 <= 0):
        raise MeasureError("A-weighting needs positive frequencies")
    response = (12194.0 ** 2 * f2 ** 2
                / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2)) * (f2 + 12194.0 ** 2)))
    return (response * 10 ** (2.0 / 20)) ** 2


def code_steps(gains_db):
    """Least reach either side of code 7 and the largest step between codes."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.size != 16:
        raise MeasureError(f"expected 16 codes, got {gains.size}")
    span = min(gains[0] - gains[7], gains[7] - gains[15])
    step = float(np.max(np.abs(np.diff(gains))))
    return float(span), step
