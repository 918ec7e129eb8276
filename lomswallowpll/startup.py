from pathlib import Path

import numpy

from lomswallowpll import spice

START_DECK = "benches/model_start.sp"
WAKE_DECK = "benches/bias_wake.sp"
RELEASE_DECK = "benches/ring_release.sp"

RAMP_END = 20e-9
PD_FALL = 20e-9  # in the wake deck, where the start deck's ramp ends
SETTLE = 0.01  # of the final value, for nbias, pbias and vmid
# 1 mV on the starve node is about 0.6% of ring frequency at Kv/f 0.5 /V, a quarter of a band step
STARVE_SETTLE = 1e-3
# the starve node ripples at the ring frequency, so it is averaged over this window first
AVERAGE = 2e-9
QUIET = 10e-9  # the last stretch of the run, which must hold still
RELEASE = 10e-9
BEFORE_WINDOW = 5e-9  # the ring's reading before release, after its start from rest
RELEASE_SETTLE = 5e-9  # switch edge and charge injection, left out of the after window
SETTLED_WINDOW = 8e-9  # the end of the settled run, clear of the ring's start from rest
RING_NODES = ("nbias", "pbias", "vmid", "vdd", "starve", "bias_ring", "ring")



def read_columns(path, names, minimum=100):
    """wrdata file with one time column (wr_singlescale) and one column for each name."""
    path = Path(path)
    if not path.exists():
        raise spice.BenchError(f"{path}: no waveform")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.BenchError(f"{path}: garbled waveform: {error}") from error
    if data.shape[1] != len(names) + 1 or len(data) < minimum or not numpy.all(numpy.isfinite(data)):
        raise spice.BenchError(f"{path}: garbled waveform")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise spice.BenchError(f"{path}: time does not increase")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance (absolute) of final."""
    outside = numpy.nonzero(numpy.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        raise spice.BenchError("not settled at the end of the run")
    return time[outside[-1] + 1]


def window_average(time, value, width):
    """Mean of value over the width before each sample, on an unevenly stepped time axis."""
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    start = numpy.maximum(time - width, time[0])
    before = numpy.interp(start, time, area)
    span = time - start
    average = numpy.where(span > 0, (area - before) / numpy.where(span > 0, span, 1), value)
    return average


def frequency(time, value, start, stop):
    """Mean frequency from rising mid-rail crossings of value between start and stop."""
    level = (value.max() + value.min()) / 2
    above = value >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    crossings = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 4:
        raise spice.BenchError(f"ring does not run between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# START-UP

def start_times(path, ramp_end=RAMP_END):
    """Settling of each bias node and of the ring's starve node from ramp_end, in seconds.

    path: wrdata file of v(nbias) v(pbias) v(vmid) v(vdd) v(starve_p) v(bias_ring) v(ring)."""
    time, columns = read_columns(path, RING_NODES)
    if time[-1] < ramp_end + 50e-9:
        raise spice.BenchError(f"{path}: start-up run ends {1e9 * (time[-1] - ramp_end):.0f} ns after the ramp")
    nbias, pbias, supply = columns["nbias"], columns["pbias"], columns["vdd"]
    # a bias stuck in its zero-current state holds nbias near vss and pbias near vdd
    if nbias[-1] < 0.1 or supply[-1] - pbias[-1] < 0.1:
        raise spice.BenchError(f"bias did not start: nbias {nbias[-1]:.3f} V, pbias {pbias[-1]:.3f} V")
    late = time >= time[-1] - QUIET
    frequency(time, columns["ring"], time[-1] - QUIET, time[-1])
    # the ring's current ripples the supply through its source resistance, so every node is
    # averaged over a few ring periods first
    times = {}
    for label in ("nbias", "pbias", "vmid"):
        value = window_average(time, columns[label], AVERAGE)
        if numpy.ptp(value[late]) > SETTLE / 10 * abs(value[-1]):
            raise spice.BenchError(f"{label} still moving at the end of the start-up run")
        times[label] = settle_time(time, value, value[-1], SETTLE * abs(value[-1]))
    starve = window_average(time, columns["starve"], AVERAGE)
    if numpy.ptp(starve[late]) > STARVE_SETTLE / 2:
        raise spice.BenchError("starve node still moving at the end of the start-up run")
    times["starve"] = settle_time(time, starve, starve[-1], STARVE_SETTLE)
    return {label: max(0.0, value - ramp_end) for label, value in times.items()}


def start_time(path, ramp_end=RAMP_END):
    """Time from ramp_end until the bias and the ring's starve node have settled."""
    return max(start_times(path, ramp_end).values())


def bias_start(folder):
    """Bias and ring start-up time in seconds, from a run folder prepared by spice.prepare."""
    target = spice.subfolder(folder, "start")
    spice.run(START_DECK, target)
    return start_time(target / "start.txt")


def bias_wake(folder):
    """Bias and ring start-up from pd falling, in seconds, each node as in start_times."""
    target = spice.subfolder(folder, "wake")
    spice.run(WAKE_DECK, target)
    return start_times(target / "wake.txt", PD_FALL)


# RELEASE

def release_step(release_path, settled_path, corner_frequency, release=RELEASE):
    """Ring frequency step when the bias filter's bypass opens.

    Returns the step at the switch edge and the drift that follows, both as fractions of the
    frequency before release, and the drift's time constant (seconds)."""
    names = ("ring", "bias_ring", "starve")
    time, columns = read_columns(release_path, names)
    settled_time, settled = read_columns(settled_path, names)
    if corner_frequency <= 0:
        raise spice.BenchError(f"filter corner not positive: {corner_frequency}")
    if time[-1] < release + RELEASE_SETTLE + 10e-9:
        raise spice.BenchError(f"{release_path}: run ends too soon after release")
    if release < BEFORE_WINDOW + 2e-9:
        raise spice.BenchError(f"release at {release * 1e9:.1f} ns leaves no settled ring before it")
    before = frequency(time, columns["ring"], release - BEFORE_WINDOW, release)
    after = frequency(time, columns["ring"], release + RELEASE_SETTLE, time[-1])
    if settled_time[-1] < SETTLED_WINDOW + 5e-9:
        raise spice.BenchError(f"{settled_path}: settled run too short")
    final = frequency(settled_time, settled["ring"], settled_time[-1] - SETTLED_WINDOW, settled_time[-1])
    return {
        "step": after / before - 1,
        "drift": final / before - after / before,
        "tau": 1 / (2 * numpy.pi * corner_frequency),
        "bias_ring_step": float(columns["bias_ring"][time >= release + RELEASE_SETTLE].mean()
                                - columns["bias_ring"][(time >= release - 5e-9) & (time < release)].mean()),
    }


def ring_release(folder):
    """Release step of the ring's bias filter from a run folder prepared by spice.prepare."""
    target = spice.subfolder(folder, "release")
    try:
        results = spice.run(RELEASE_DECK, target)
    except spice.BenchError:
        # rerun on KLU where the operating point's step collapses: the default solver found none at
        # the ss, -40 C crossing on the cells with power-down, KLU did
        if not spice.stalled(target / Path(RELEASE_DECK).name.replace(".sp", ".log")):
            raise
        deck = (spice.ROOT / RELEASE_DECK).read_text()
        if ".options method=trap\n" not in deck:
            raise
        variant = Path(folder) / "ring_release_klu.sp"
        variant.write_text(deck.replace(".options method=trap\n", ".options method=trap klu\n", 1))
        results = spice.run(variant, target)
    (corner_frequency,) = spice.need(results, "filter_corner")
    return release_step(target / "release.txt", target / "settled.txt", corner_frequency)


def measure():
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    cells = (folder / "cells.spice").read_text()
    for cell in ("pll_bias", "pll_cp", "pll_lf", "pll_vco", "pll_outbuf"):
        if f".subckt {cell} " not in cells:
            raise spice.BenchError(f"cell {cell} is missing from the netlist")
    target = spice.subfolder(folder, "start")
    spice.run(START_DECK, target)
    times = start_times(target / "start.txt")
    for label, value in times.items():
        spice.figure(f"{label}_start_ns", value * 1e9)
    spice.figure("bias_start_ns", max(times.values()) * 1e9)
    step = ring_release(folder)
    spice.figure("release_step_pct", 100 * step["step"])
    spice.figure("release_drift_pct", 100 * step["drift"])
    spice.figure("release_tau_us", step["tau"] * 1e6)
    spice.figure("release_bias_ring_step_mv", step["bias_ring_step"] * 1e3)


if __name__ == "__main__":
    spice.main_guard(measure)
