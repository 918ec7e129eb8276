"""Loop bench: ring gain and pump current at N = 24, then the whole transistor loop."""

import argparse
import math
import os
import resource
from pathlib import Path

import numpy as np

from lomswallowpll import spice
from lomswallowpll.pump import pump_currents
from lomswallowpll.spice import BenchError

REFERENCE_HZ = 250e6
RATIO = 24
PROGRAM = (6, 0)  # M and A for N = 24
START_ERROR_S = 200e-12
SETTLE_S = 220e-9
WINDOW_CYCLES = 20
FILTER_OHM = 8e3
CROSSOVER_HZ = 8.5e6  # about 11.5 MHz closed-loop bandwidth at 60 degrees
PUMP_LSB_A = 2.5e-6
# 42 points a 6 GHz cycle: the ring runs 0.18% slower than with 1 ps steps, which the loop takes
# up in vctrl, and the run costs two thirds of one at 2 ps
TIME_STEP = "4p"


def bits(code, width, prefix):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


# RING GAIN

def ring_frequency(folder, corner, band, vcontrol):
    params = {"vcontrol": vcontrol, **bits(band, 6, "b")}
    result = spice.run("benches/loop_ring.sp", folder, params, timeout=300,
                       name=f"ring_{band}_{vcontrol:.3f}.sp")
    t1, t2 = spice.need(result, "t1", "t2")
    if not 0 < t1 < t2:
        raise BenchError(f"ring at band {band} did not oscillate")
    return 6 / (t2 - t1)


def choose_band(folder, corner, target):
    """Binary search at vmid, as the controller does, then the nearer of the last two codes."""
    vmid = spice.need(spice.run("benches/loop_bias.sp", folder, {}, timeout=120), "vmid")[0]
    band = 0
    measured = {}
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        measured[trial] = ring_frequency(folder, corner, trial, vmid)
        if measured[trial] > target:
            band = trial
    for code in (band, min(band + 1, 63)):
        if code not in measured:
            measured[code] = ring_frequency(folder, corner, code, vmid)
    band = min((band, min(band + 1, 63)), key=lambda code: abs(measured[code] - target))
    return band, measured[band], vmid


def ring_gain(folder, corner, band, vmid, step=0.05):
    low = ring_frequency(folder, corner, band, vmid - step)
    high = ring_frequency(folder, corner, band, vmid + step)
    gain = (high - low) / (2 * step)
    if gain <= 0:
        raise BenchError(f"ring gain at band {band} is not positive: {gain:.3g} Hz/V")
    return gain


# PUMP CURRENT

def pump_current(folder, code, vcontrol, vdd):
    """Up and down current of one code at vcontrol, pulsed as at lock (the pump bench's deck).

    The pump trims its sink from the real up and down currents, so a pump held in up or down
    alone rails that loop and reads wrong.
    """
    ups, downs, _ = pump_currents(folder, code)
    controls = np.linspace(0.2, vdd - 0.2, len(ups))
    return float(np.interp(vcontrol, controls, ups)), float(np.interp(vcontrol, controls, downs))


# EDGES

def crossings(times, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def phase_errors(path, level):
    """Feedback edge minus reference edge at each reference edge, with vctrl."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 6 or len(data) < 100:
        raise BenchError(f"{path} holds no usable waveform")
    times = data[:, 0]
    reference = crossings(times, data[:, 1], level)
    feedback = crossings(times, data[:, 3], level)
    if len(reference) < WINDOW_CYCLES + 5 or len(feedback) < WINDOW_CYCLES + 5:
        raise BenchError(f"too few edges: {len(reference)} reference, {len(feedback)} feedback")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        errors.append(nearest - edge)
    control = np.interp(reference, times, data[:, 5])
    return reference, np.array(errors), control


def stub_figures(result, vdd):
    rise1, rise2, fall1, fall2 = spice.need(result, "rise1", "rise2", "fall1", "fall2")
    period = rise2 - rise1
    fall = fall1 if fall1 > rise1 else fall2
    if not 0 < fall - rise1 < period:
        raise BenchError("stub edges out of order")
    duty = (fall - rise1) / period
    low_rise, high_rise, high_fall, low_fall = spice.need(
        result, "low_rise", "high_rise", "high_fall", "low_fall")
    rise = high_rise - low_rise if high_rise > low_rise else None
    fall_time = low_fall - high_fall if low_fall > high_fall else None
    slews = [edge for edge in (rise, fall_time) if edge is not None and edge < period / 2]
    if not slews:
        raise BenchError("no complete stub edge in the last nanosecond")
    return abs(duty - 0.5) * 100, max(slews), 1 / period


# WHOLE LOOP

def loop_run(folder, corner, band, code, vstart, tref, tstop):
    m, a = PROGRAM
    params = {
        "fref": REFERENCE_HZ, "tref": tref, "tstop": tstop, "tmax": TIME_STEP, "vstart": vstart,
        **bits(band, 6, "b"), **bits(code, 6, "i"), **bits(m, 3, "mbit"), **bits(a, 2, "abit"),
    }
    return spice.run("benches/loop.sp", folder, params, timeout=3600)


def first_feedback_edge(folder, corner, band, code, vstart):
    """A short run with the reference held low gives the divider's first edge."""
    loop_run(folder, corner, band, code, vstart, tref=1.0, tstop=10e-9)
    edges = []
    data = np.loadtxt(Path(folder) / "edges.txt")
    edges = crossings(data[:, 0], data[:, 3], corner["vdd"] / 2)
    edges = edges[edges > 2e-9]
    if len(edges) == 0:
        raise BenchError("the divider gave no edge in 10 ns")
    return edges[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=SETTLE_S, help="seconds before the window")
    args = parser.parse_args()
    corner = spice.corner()
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR", "."))
    target = REFERENCE_HZ * RATIO

    band, frequency, vmid = choose_band(folder, corner, target)
    gain = ring_gain(folder, corner, band, vmid)
    vstart = vmid + (target - frequency) / gain
    if not 0.2 <= vstart <= corner["vdd"] - 0.2:
        raise BenchError(f"lock voltage {vstart:.3f} V is outside the pump's range")
    spice.figure("ring_band", band)
    spice.figure("ring_gain_ghz_per_v", gain / 1e9)
    spice.figure("vctrl_lock_v", vstart)

    # pump code for the crossover; the controller's table will take its defaults from the model
    wanted = 2 * math.pi * CROSSOVER_HZ * RATIO / (FILTER_OHM * corner["rscale"] * gain)
    code = int(min(63, max(1, round(wanted / PUMP_LSB_A))))
    up, down = pump_current(folder, code, vstart, corner["vdd"])
    spice.figure("icp_code", code)
    spice.figure("icp_up_ua", up * 1e6)
    spice.figure("icp_down_ua", down * 1e6)

    edge = first_feedback_edge(folder, corner, band, code, vstart)
    tref = edge - START_ERROR_S
    tstop = tref + args.settle + WINDOW_CYCLES / REFERENCE_HZ + 0.5e-9
    result = loop_run(folder, corner, band, code, vstart, tref, tstop)

    reference, errors, control = phase_errors(Path(folder) / "edges.txt", corner["vdd"] / 2)
    np.savetxt(Path(folder) / "lock.csv", np.column_stack([reference, errors, control]),
               delimiter=",", header="reference_edge_s,phase_error_s,vctrl_v", comments="")
    window = errors[-WINDOW_CYCLES:]
    spice.figure("start_error_ps", abs(errors[0]) * 1e12)
    spice.figure("lock_error_ps", np.max(np.abs(window)) * 1e12)
    spice.figure("static_offset_ps", np.mean(window) * 1e12)
    idd = spice.need(result, "idd")[0]
    spice.figure("power_mw", -idd * corner["vdd"] * 1e3)
    duty, slew, clock = stub_figures(result, corner["vdd"])
    top, bottom = spice.need(result, "stub_top", "stub_bottom")
    spice.figure("stub_swing_pct", 100 * (top - bottom) / corner["vdd"])
    spice.figure("duty_error_pct", duty)
    spice.figure("stub_slew_ps", slew * 1e12)
    spice.figure("clock_ghz", clock / 1e9)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
