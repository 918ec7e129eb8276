"""Loop bench: band, ring table and pump current at N = 24, the whole transistor loop and the model."""

import argparse
import os
import re
import resource
from pathlib import Path

import numpy as np

from lomswallowpll import spice
from lomswallowpll.model import Blocks, Plant, RingTable
from lomswallowpll.pump import RING_INPUT, pump_currents
from lomswallowpll.registers import PUMP_CODES, REFERENCE_HZ, program
from lomswallowpll.spice import BenchError

RATIO = 24
START_ERROR_S = 200e-12
# preset falls this long before the first reference edge, after the divider edge before it
RELEASE_LEAD_S = 1e-9
SETTLE_S = 110e-9
WINDOW_CYCLES = 20
DRIFT_CYCLES = 10
STUB_WINDOW_S = 1e-9
START_VIEW_S = 10e-9
TABLE_STEP_V = 0.04  # ring table points each side of vmid
# ring runs: 20 rises down to 3.1 GHz in the search (ss reaches band 32), and near 6 GHz for the table
SEARCH_STOP = "7n"
TABLE_STOP = "4.2n"
# 42 points a 6 GHz cycle: the ring runs 0.18% slower than with 1 ps steps, which the loop takes
# up in vctrl, and the run costs two thirds of one at 2 ps
TIME_STEP = "4p"
EDGE_COLUMNS = ("ref_in", "div_out", "vctrl", "zero", "preset", "stub_end")


def bits(code, width, prefix):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


# RING

def ring_frequency(folder, band, vcontrol, hold, tstop=SEARCH_STOP):
    params = {"vcontrol": f"{vcontrol:.6g}", "hold": int(hold), "tstop": tstop, **bits(band, 6, "b")}
    result = spice.run("benches/loop_ring.sp", folder, params,
                       name=f"ring_{band}_{vcontrol:.3f}_{int(hold)}.sp")
    t1, t2 = spice.need(result, "t1", "t2")
    if not 0 < t1 < t2:
        raise BenchError(f"ring at band {band} did not oscillate")
    return 12 / (t2 - t1)


def nearest_band(measured, candidates, target):
    """Candidate code whose measured frequency is nearest the target; the lower code on a tie."""
    missing = [code for code in candidates if code not in measured]
    if missing or not candidates:
        raise BenchError(f"band choice without a frequency for codes {missing}")
    return min(sorted(candidates), key=lambda code: abs(measured[code] - target))


def choose_band(folder, target):
    """Binary search at the preset level of vmid, as the controller does, then the nearer of two."""
    vmid = spice.need(spice.run("benches/loop_bias.sp", folder, {}), "vmid")[0]
    band = 0
    measured = {}
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        measured[trial] = ring_frequency(folder, trial, vmid, hold=True)
        if measured[trial] > target:
            band = trial
    candidates = sorted({band, min(band + 1, 63)})
    for code in candidates:
        if code not in measured:
            measured[code] = ring_frequency(folder, code, vmid, hold=True)
    band = nearest_band(measured, candidates, target)
    return band, measured[band], vmid


def ring_table(folder, band, vmid, at_vmid):
    """Frequency of the lock band at three control voltages around vmid, with the ring's bias filter
    bypassed.

    The filter (tens of microseconds) keeps the level that the bypass gave it through the whole
    loop run after release, while an operating point with the bypass open gives its DC level,
    2.7% slower at tt, band 11.
    """
    controls = vmid + TABLE_STEP_V * np.array([-1.0, 0.0, 1.0])
    # the search has run the middle point already, with the same deck and timing
    frequencies = [ring_frequency(folder, band, controls[0], hold=True, tstop=TABLE_STOP), at_vmid,
                   ring_frequency(folder, band, controls[2], hold=True, tstop=TABLE_STOP)]
    if not np.all(np.diff(frequencies) > 0):
        raise BenchError(f"ring at band {band} does not rise with vctrl: {frequencies}")
    return RingTable(controls=controls, frequencies={band: np.array(frequencies)})


def lock_voltage(table, band, target):
    controls = table.controls
    frequencies = table.frequencies[band]
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"target {target / 1e9:.4f} GHz lies outside band {band}'s table "
                         f"({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz)")
    return float(np.interp(target, frequencies, controls))


# PUMP CURRENT

def pump_current(folder, code, vcontrol, vdd):
    """Up and down current of one code at vcontrol, pulsed as at lock (the pump bench's deck).

    The pump trims its sink from the real up and down currents, so a pump held in up or down
    alone rails that loop and reads wrong.
    """
    ups, downs, _ = pump_currents(folder, code)
    controls = np.linspace(0.2, vdd - 0.2, len(ups))
    return float(np.interp(vcontrol, controls, ups)), float(np.interp(vcontrol, controls, downs))


# FILTER FROM THE NETLIST

VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e-?\d+)?)([a-z]*)\s*(?:\*\s*(\w+))?\s*\}?$", re.IGNORECASE)
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def element_value(text, corner):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise BenchError(f"cannot read element value {text!r}")
    number, suffix, scale = match.groups()
    value = float(number) * SUFFIX[suffix.lower()]
    if scale:
        if scale not in ("rscale", "cscale", "wire_div"):
            raise BenchError(f"unknown scale {scale!r} in {text!r}")
        value *= corner[scale]
    return value


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    return match.group(0).splitlines()


def filter_values(netlist, corner):
    """R, C1 and C2 of pll_lf, each capacitor on vctrl or the R-C1 junction added to its node."""
    text = Path(netlist).read_text()
    nodes = {"vctrl": 0.0, "zero": 0.0}
    resistor = None
    for cell in ("pll_lf", "pll_top"):
        for line in subcircuit(text, cell):
            words = line.split()
            if len(words) < 4 or words[0][0].lower() not in "rc":
                continue
            if words[0][0].lower() == "r" and cell == "pll_lf":
                if sorted(words[1:3]) != ["vctrl", "zero"]:
                    raise BenchError(f"unexpected resistor in pll_lf: {line}")
                resistor = element_value(words[3], corner)
            elif words[0][0].lower() == "c":
                for node in nodes:
                    if node in words[1:3] and ("vss" in words[1:3] or "0" in words[1:3]):
                        nodes[node] += element_value(words[3], corner)
    if resistor is None or nodes["zero"] <= 0 or nodes["vctrl"] <= 0:
        raise BenchError("filter R, C1 or C2 missing from the netlist")
    # the ring's control input, from the pump bench's AC analysis, is not in the netlist
    return resistor, nodes["zero"], nodes["vctrl"] + RING_INPUT


# EDGES

def crossings(times, values, level, direction=1):
    """Interpolated times at which values cross level, rising (1) or falling (-1)."""
    values = np.asarray(values, dtype=float) * direction
    level = level * direction
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def read_waveforms(path, names=EDGE_COLUMNS):
    """wrdata's time and value pairs, one pair a vector, as a dict of arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or len(data) < 100:
        raise BenchError(f"{path} holds no usable waveform ({data.shape[1]} columns, {len(data)} rows)")
    times = data[:, 0]
    if not np.all(np.diff(times) >= 0):
        raise BenchError(f"{path}: time does not increase")
    waves = {"time": times}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], times):
            raise BenchError(f"{path}: column {name} is on another time base")
        waves[name] = data[:, 2 * index + 1]
    return waves


def phase_errors(reference, feedback):
    """Nearest feedback edge minus each reference edge (s)."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) == 0 or len(feedback) == 0:
        raise BenchError(f"no edges: {len(reference)} reference, {len(feedback)} feedback")
    index = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    return feedback[index] - reference


def lock_figures(errors, window=WINDOW_CYCLES, drift=DRIFT_CYCLES):
    """Largest error, mean and drift over the last window of reference edges."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < window + 1 or not np.all(np.isfinite(errors)):
        raise BenchError(f"{len(errors)} phase errors, fewer than the {window}-cycle window and a start")
    last = errors[-window:]
    return {
        "lock_error": float(np.max(np.abs(last))),
        "static_offset": float(np.mean(last)),
        "drift": float(abs(np.mean(last[:drift]) - np.mean(last[-drift:]))),
    }


def stub_figures(times, values):
    """Duty error (%), slowest 20 to 80% edge (s), frequency and levels from whole edges only.

    An edge counts only when its 20%, 50% and 80% crossings all lie in the record between two
    opposite 50% crossings, so an edge cut by the window's start or end is dropped.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 10 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise BenchError("stub record is empty or garbled")
    top, bottom = float(values.max()), float(values.min())
    if top - bottom <= 0:
        raise BenchError("stub does not switch")
    middle = (top + bottom) / 2
    low = bottom + 0.2 * (top - bottom)
    high = bottom + 0.8 * (top - bottom)
    rises = crossings(times, values, middle, 1)
    falls = crossings(times, values, middle, -1)

    def bounded(mid, opposite, begin, end):
        before = begin[begin <= mid]
        after = end[end >= mid]
        if len(before) == 0 or len(after) == 0:
            return None
        start, stop = before[-1], after[0]
        if np.any((opposite > start) & (opposite < stop)):
            return None
        return stop - start

    edges = []
    for mid in rises:
        edges.append(bounded(mid, falls, crossings(times, values, low, 1), crossings(times, values, high, 1)))
    for mid in falls:
        edges.append(bounded(mid, rises, crossings(times, values, high, -1), crossings(times, values, low, -1)))
    edges = [edge for edge in edges if edge is not None]
    duties = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if len(inside) == 1:
            duties.append((inside[0] - rise) / (following - rise))
    if not edges or not duties:
        raise BenchError("no whole stub edge or period in the record")
    periods = np.diff(rises)
    return {
        "duty_error_pct": float(max(abs(duty - 0.5) for duty in duties) * 100),
        "slew": float(max(edges)),
        "frequency": float(1 / np.mean(periods)),
        "top": top,
        "bottom": bottom,
    }


def vctrl_kick(times, vctrl, first_reference):
    """Largest move of vctrl from its operating point up to the first reference edge (V).

    Before that edge the detector has not fired, so any move comes from preset and its release.
    """
    inside = times <= first_reference
    if inside.sum() < 2:
        raise BenchError("no vctrl samples before the first reference edge")
    return float(np.max(np.abs(vctrl[inside] - vctrl[0])))


# WHOLE LOOP

def loop_run(folder, band, code, reference_hz, tref, trelease, tstop, name):
    m, a = program(RATIO)
    params = {
        "fref": reference_hz, "tref": tref, "trelease": trelease, "tstop": tstop, "tmax": TIME_STEP,
        **bits(band, 6, "b"), **bits(code, 6, "i"), **bits(m, 3, "mbit"), **bits(a, 2, "abit"),
    }
    return spice.run("benches/loop.sp", folder, params, name=name)


def first_feedback_edge(folder, corner, band, code, reference_hz):
    """A short run with preset held and the reference low gives the divider's first edge."""
    loop_run(folder, band, code, reference_hz, tref=1.0, trelease=1.0, tstop=7e-9, name="loop_first_edge.sp")
    waves = read_waveforms(Path(folder) / "edges.txt")
    edges = crossings(waves["time"], waves["div_out"], corner["vdd"] / 2)
    edges = edges[edges > 2e-9 + RELEASE_LEAD_S]
    if len(edges) == 0:
        raise BenchError("the divider gave no edge in 7 ns")
    return float(edges[0])


# MODEL

def model_errors(blocks, band, code, control, zero, first_error, count):
    """Phase error at each of count reference edges, from the same start as the transistor run.

    The first divider edge is placed so that the model's first error equals the transistors',
    since the first up pulse already speeds the ring before that edge.
    """
    if first_error <= 0:
        raise BenchError("the model is started with the divider edge after the reference edge")

    def run(first_edge, periods):
        plant = Plant(blocks, band, code, RATIO, control=control, zero=zero, first_edge_s=first_edge)
        if blocks.static_offset_s < 0:
            # the detector sees the reference early by the offset, so its first up pulse began
            # before time 0, where the plant cannot start it
            plant.detector = 1
        for _ in range(periods + 1):
            plant.step()
        return phase_errors(np.asarray(plant.reference_edges[:periods]), plant.divider_edges)

    first_edge = first_error
    for _ in range(6):
        miss = run(first_edge, 1)[0] - first_error
        if abs(miss) < 1e-15:
            break
        first_edge -= miss
    else:
        raise BenchError(f"the model's first edge misses the transistors' by {miss * 1e12:.3f} ps")
    return run(first_edge, count)


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(header), comments="")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=SETTLE_S, help="seconds before the window")
    args = parser.parse_args()
    corner = spice.corner()
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR", "."))
    target = REFERENCE_HZ * RATIO

    # BAND, RING TABLE AND PUMP
    # the band is the search's, nearest 6 GHz; the run's reference is then the ring's frequency at
    # vmid over N, so that vmid, where preset leaves the filter, is the lock voltage and the run is
    # a phase step alone, not the band's frequency error as well
    band, frequency, vmid = choose_band(folder, target)
    reference_hz = frequency / RATIO
    table = ring_table(folder, band, vmid, frequency)
    vlock = lock_voltage(table, band, frequency)
    code = PUMP_CODES[RATIO]
    up, down = pump_current(folder, code, vlock, corner["vdd"])
    resistor, c1, c2 = filter_values(Path(folder) / "cells.spice", corner)
    spice.figure("ring_band", band)
    spice.figure("vmid_preset_v", vmid)
    spice.figure("band_error_pct", 100 * (frequency - target) / target)
    spice.figure("reference_mhz", reference_hz / 1e6)
    spice.figure("ring_gain_ghz_per_v", (table.frequencies[band][2] - table.frequencies[band][0])
                 / (2 * TABLE_STEP_V) / 1e9)
    spice.figure("vctrl_lock_v", vlock)
    spice.figure("icp_code", code)
    spice.figure("icp_up_ua", up * 1e6)
    spice.figure("icp_down_ua", down * 1e6)

    # TRANSISTOR LOOP
    edge = first_feedback_edge(folder, corner, band, code, reference_hz)
    tref = edge - START_ERROR_S
    trelease = tref - RELEASE_LEAD_S
    tstop = tref + args.settle + WINDOW_CYCLES / reference_hz + 0.5e-9
    result = loop_run(folder, band, code, reference_hz, tref, trelease, tstop, name="loop.sp")
    waves = read_waveforms(Path(folder) / "edges.txt")
    times = waves["time"]
    level = corner["vdd"] / 2
    reference = crossings(times, waves["ref_in"], level)
    feedback = crossings(times, waves["div_out"], level)
    if len(reference) < WINDOW_CYCLES + 5:
        raise BenchError(f"only {len(reference)} reference edges")
    release = crossings(times, waves["preset"], level, -1)
    if len(release) != 1 or release[0] >= reference[0]:
        raise BenchError("preset is not released once before the first reference edge")
    errors = phase_errors(reference, feedback)
    lock = lock_figures(errors)
    control = np.interp(reference, times, waves["vctrl"])

    spice.figure("start_error_ps", abs(errors[0]) * 1e12)
    spice.figure("lock_error_ps", lock["lock_error"] * 1e12)
    spice.figure("lock_drift_ps", lock["drift"] * 1e12)
    spice.figure("static_offset_ps", lock["static_offset"] * 1e12)
    spice.figure("undershoot_pct", max(0.0, -100 * np.min(errors) / errors[0]))
    spice.figure("vctrl_kick_mv", vctrl_kick(times, waves["vctrl"], reference[0]) * 1e3)
    spice.figure("vctrl_start_v", control[0])
    idd = spice.need(result, "idd")[0]
    spice.figure("power_mw", -idd * corner["vdd"] * 1e3)
    stub = times >= times[-1] - STUB_WINDOW_S
    clock = stub_figures(times[stub], waves["stub_end"][stub])
    spice.figure("stub_swing_pct", 100 * (clock["top"] - clock["bottom"]) / corner["vdd"])
    spice.figure("duty_error_pct", clock["duty_error_pct"])
    spice.figure("stub_slew_ps", clock["slew"] * 1e12)
    spice.figure("clock_ghz", clock["frequency"] / 1e9)

    # MODEL FROM THE SAME START
    zero = float(np.interp(reference[0], times, waves["zero"]))
    blocks = Blocks(ring=table, pump_up_a={code: up}, pump_down_a={code: down}, resistor_ohm=resistor,
                    c1_farad=c1, c2_farad=c2, vmid=vmid, vdd=corner["vdd"],
                    static_offset_s=lock["static_offset"], reference_hz=reference_hz)
    model = model_errors(blocks, band, code, control[0], zero, errors[0], len(reference))
    spice.figure("model_lock_error_ps", np.max(np.abs(model[-WINDOW_CYCLES:])) * 1e12)
    spice.figure("step_error_pct", 100 * np.max(np.abs(model - errors)) / abs(errors[0]))

    write_table(Path(folder) / "lock.csv", ("reference_edge_s", "phase_error_s", "model_error_s", "vctrl_v"),
                [reference - reference[0], errors, model, control])
    start = times <= times[0] + START_VIEW_S
    write_table(Path(folder) / "start.csv", ("time_s", "vctrl_v", "preset_v"),
                [times[start] - reference[0], waves["vctrl"][start], waves["preset"][start]])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
