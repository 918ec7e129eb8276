"""Reference spur from the control-voltage ripple of a pump run."""

import math
from pathlib import Path

import numpy

HARMONICS = (1, 2, 3, 4, 5)
MINIMUM_PERIODS = 2
SAMPLES_PER_PERIOD = 512


class SpurError(Exception):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise SpurError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise SpurError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError as error:
            raise SpurError(f"{path}:{number}: not a number: {line!r}") from error
    if not rows:
        raise SpurError(f"{path}: empty waveform")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise SpurError(f"{path}: waveform holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise SpurError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def ripple(time, value, reference, periods=None):
    """Amplitude (V) of each harmonic of the reference in the ripple.

    The record's last whole periods are used (all of them unless periods is given),
    resampled uniformly, with the straight line through the window's ends removed."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    period = 1.0 / reference
    available = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < MINIMUM_PERIODS or available < periods:
        raise SpurError(f"record holds {available} reference periods, {max(periods, MINIMUM_PERIODS)} needed")
    start = time[-1] - periods * period
    count = periods * SAMPLES_PER_PERIOD
    grid = start + numpy.arange(count + 1) * (period / SAMPLES_PER_PERIOD)
    grid[-1] = min(grid[-1], time[-1])
    samples = numpy.interp(grid, time, value)

    # DRIFT
    # a line through the window's end points leaves the periodic part whole
    line = samples[0] + (samples[-1] - samples[0]) * numpy.arange(count + 1) / count
    periodic = (samples - line)[:-1]

    # DFT AT EXACT HARMONICS
    phase = 2 * math.pi * numpy.arange(count) / SAMPLES_PER_PERIOD
    amplitudes = {}
    for harmonic in HARMONICS:
        coefficient = numpy.sum(periodic * numpy.exp(-1j * harmonic * phase)) / count
        amplitudes[harmonic] = 2 * abs(coefficient)
    return amplitudes


def sideband_dbc(amplitude, harmonic, kv, reference):
    """Narrowband FM sideband of a ripple of this amplitude at harmonic x reference."""
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(kv * amplitude / (2 * harmonic * reference))


def spur(time, value, reference, kv, periods=None):
    """Fundamental spur and the power sum of the sidebands of HARMONICS, both in dBc."""
    if kv <= 0:
        raise SpurError(f"ring gain must be positive, got {kv}")
    amplitudes = ripple(time, value, reference, periods)
    levels = {harmonic: sideband_dbc(amplitudes[harmonic], harmonic, kv, reference) for harmonic in HARMONICS}
    total = sum(10 ** (level / 10) for level in levels.values())
    return {
        "fundamental_dbc": levels[1],
        "sum_dbc": 10 * math.log10(total) if total > 0 else -math.inf,
        "amplitudes": amplitudes,
    }


def spur_file(path, reference, kv, periods=None):
    time, value = read_waveform(path)
    return spur(time, value, reference, kv, periods)


def worst(results):
    """The (name, result) with the highest summed spur."""
    if not results:
        raise SpurError("no spur results to compare")
    return max(results.items(), key=lambda item: item[1]["sum_dbc"])
