"""The ring's control input: the capacitance that the ring presents on vctrl, measured at the corner."""

import threading
from pathlib import Path

import numpy as np

from lomswallowpll import spice

DECK = "benches/ring_input.sp"
FOLDER = "ring_input"
# band 20 meets 5 GHz near vmid at tt; bands 10, 20 and 34 read within 0.01% there
BAND = 20
AMPLITUDE_V = 5e-3
# 500 MHz reads within 0.1% of 250 MHz and 1 GHz at tt, in half the run of 250 MHz
MODULATION_HZ = 500e6
START_S = 1e-9
PERIODS = 2
MAX_STEP_S = 4e-12
LIMITS_F = (1e-15, 50e-15)
# the tt reading, for a filter read where no run is at hand (the loop bench passes its own fit)
NOMINAL_F = 15.85e-15


# QUADRATURE

def input_capacitance(times, current, amplitude, frequency, start, periods, window=False):
    """Capacitance (F) seen by a sine source amplitude sin(2 pi f (t - start)) from its current.

    current: the source's branch current, into its positive terminal, so a load capacitor draws
    it negative while the voltage rises. Whole periods only, so a steady current and the
    resistive part drop out. window: a Hann window over the periods (two or more), integrated on
    the run's own time points, which also rejects a steady ramp and the ring's own current at its
    frequency and above; without it the record is resampled at 200 points a period."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = start + periods / frequency
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 20 * periods or times[-1] < stop:
        raise spice.BenchError(f"the fit record does not span {periods} modulation periods")
    if not window:
        grid = np.linspace(start, stop, 200 * periods + 1)
        samples = np.interp(grid, times, current)
        cosine = np.cos(2 * np.pi * frequency * (grid - start))
        quadrature = 2 * np.trapezoid(samples * cosine, grid) / (stop - start)
        return float(-quadrature / (2 * np.pi * frequency * amplitude))
    if periods < 2:
        raise spice.BenchError("a windowed reading needs two modulation periods or more")
    # resampling would alias the ring's harmonics onto the reading, so the trapezoids follow the
    # run's own steps, over which the current is linear
    points = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    samples = np.interp(points, times, current)
    cosine = np.cos(2 * np.pi * frequency * (points - start))
    weight = (1 - np.cos(2 * np.pi * (points - start) / (stop - start))) / 2
    quadrature = np.trapezoid(samples * cosine * weight, points) / np.trapezoid(cosine ** 2 * weight, points)
    return float(-quadrature / (2 * np.pi * frequency * amplitude))


# RUN

def bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(6)}


def read_current(path):
    path = Path(path)
    if not path.is_file():
        raise spice.BenchError(f"{path}: no input current")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.BenchError(f"{path}: garbled input current: {error}") from error
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise spice.BenchError(f"{path}: garbled input current")
    return data[:, 0], data[:, 1], data[:, 2]


def measure(folder, corner, band=BAND, control=None):
    """Input capacitance (F) of the running ring on vctrl at a band and control (default vdd/2)."""
    control = corner["vdd"] / 2 if control is None else control
    target = spice.subfolder(folder, FOLDER)
    stop = START_S + PERIODS / MODULATION_HZ
    params = {"control": f"{control:.6g}", "amplitude": AMPLITUDE_V, "fmodulation": MODULATION_HZ,
              "tmodulation": START_S, "tstop": f"{stop + 20e-12:.6g}", "tmax": MAX_STEP_S, **bits(band)}
    spice.run(DECK, target, params)
    times, current, output = read_current(target / "ring_input.txt")
    late = times > START_S
    swing = np.ptp(output[late])
    if swing < corner["vdd"] / 2:
        raise spice.BenchError(f"ring at band {band} does not run in the input run ({swing:.3f} V swing)")
    capacitance = input_capacitance(times, current, AMPLITUDE_V, MODULATION_HZ, START_S, PERIODS, window=True)
    low, high = LIMITS_F
    if not low < capacitance < high:
        raise spice.BenchError(f"the ring's control input reads {capacitance * 1e15:.3g} fF")
    return capacitance


# ONE READING A BENCH
# every deck of one bench run reads the same measurement, taken once at the corner in the folder
# of whichever asks first; threads of one bench wait for it

_LOCK = threading.Lock()
_READINGS = {}


def at_corner(folder):
    """The ring's input (F) at the corner that signoff gives, measured once for this bench run."""
    key = (spice.environment("SIGNOFF_NETLIST"), spice.environment("SIGNOFF_HEADER"))
    with _LOCK:
        if key not in _READINGS:
            _READINGS[key] = measure(folder, spice.corner())
        return _READINGS[key]


def parameter(folder):
    """at_corner as a deck parameter."""
    return f"{at_corner(folder):.4g}"
