"""Loop bench at one N (24 in CI): a settling run with the ring and divider fitted at the corner,
ten reference cycles of the whole transistor loop, and the model from the start of each; or, in
its whole form, the whole transistor loop long enough to settle."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from lomswallowpll import spice
from lomswallowpll.model import Blocks, Plant, RingTable
from lomswallowpll.pump import lock_currents
from lomswallowpll.ring_input import NOMINAL_F as RING_INPUT, input_capacitance
from lomswallowpll.registers import DIVISORS, PUMP_CODES, REFERENCE_HZ, program
from lomswallowpll.spice import BenchError

DEFAULT_RATIO = 24
START_ERROR_S = 200e-12
# preset falls this long before the first reference edge, after the divider edge before it
RELEASE_LEAD_S = 1e-9
# div_load rises here for one reference period, in preset; the start is placed on the last divider
# edge of a run this many reference periods long, and of one period more for a divider whose reload
# latency is well over N ring cycles. The run is the loop deck itself: the fit run's divider, on
# the same ring at the same control, can reload one ring cycle apart, and its edge gave a start
# error of 16 ps where 183 ps was set (ss)
LOAD_S = 0.5e-9
FIRST_EDGE_PERIODS = (2, 3)
# runs sized in reference cycles. The loop creeps back with the filter zero's tail (R x C1 = 64 ns
# at tt, 81 ns at ss) and needs about 280 ns after the step, so both long runs leave more than that
# before the window
SETTLING_CYCLES = 70
WHOLE_SETTLE_CYCLES = 100
TEN_CYCLES = 10
WINDOW_CYCLES = 20
DRIFT_CYCLES = 10
POWER_CYCLES = 5  # last stretch of the ten-cycle run
STUB_RING_CYCLES = 6  # stub figures over the last ring cycles of a run
START_VIEW_S = 10e-9  # vctrl around the release
TABLE_STEP_V = 0.04  # ring table points each side of vmid
# RING RUNS
# twelve periods timed from the eighth rise, as the first cycles from the operating point run about
# 0.35% fast (tt, band 11); a run lasts 15% over the 21st rise at the frequency expected, and twice
# as long while it falls short
TIMED_FROM_RISE = 8
TIMED_TO_RISE = 20
RUN_MARGIN = 1.15
RUN_LEAD_S = 0.3e-9
RUN_TRIES = 3
# a search trial runs for 20 rises at this share of the target: one with fewer is slower than the
# target, which is all the search needs of it
SEARCH_FLOOR = 0.8
# 42 points a 6 GHz cycle: the ring runs 0.18% slower than with 1 ps steps, which the loop takes
# up in vctrl, and the run costs two thirds of one at 2 ps. The same step at every N, since the
# divider's TSPC nodes lie below trap's charge tolerance and the step bounds their edges
TIME_STEP = "4p"
# the settling run has no ring. With its charge tolerance at 1e-16 C, 12 ps steps stay within
# 0.04 ps of 6 ps at every edge and cost a quarter less (tt, doubled wires); 20 ps stopped with the
# time step too small at the reference driver at tt, 12 ps at ff, so a run that stops so reruns at
# 6 ps
SETTLING_STEPS = ("12p", "6p")
# stand-in fit: a 10 mV sine on vctrl at the reference frequency, one whole period read after the
# reload, whose own currents move the reading by 8%
FIT_AMPLITUDE_V = 10e-3
FIT_LEAD_S = 0.5e-9
FIT_PERIODS = 1
FIT_TAIL_S = 0.2e-9
# ring bias filter: its step at release is left out of the drift after it
BIAS_STEP_S = 5e-9
LEAKAGE_STEP_V = 1e-3
EDGE_COLUMNS = ("ref_in", "div_out", "vctrl", "zero", "preset", "stub_end", "ring", "bias_filter")
SETTLING_COLUMNS = ("ref_in", "div_out", "vctrl", "zero", "preset")
FIT_COLUMNS = ("ring", "div_out", "current")
RING_COLUMNS = ("ring",)
# the run that makes each figure, printed with the figures and written beside them
SETTLING = "settling run (detector, pump, filter and bias on transistors; ring and divider fitted)"
TEN_CYCLE = "ten-cycle run (whole transistor loop)"
WHOLE = "whole transistor run"
BLOCKS = "block runs at the corner (ring, pump, filter from the netlist)"
FIT = "stand-in fit run (ring and divider on transistors at the lock band)"
LEAKAGE = "leakage runs (ring and bias at the lock band, bypass open, with no shunt and with the loop deck's)"


# ngspice finds no operating point for the ring with the retimed divider at ss, band 4 (1 GOhm
# shunt); a 100 MOhm shunt converges and moves the ring by 0.02% at band 8, so it is tried only then.
# The loop deck takes the shunt off the ring's bias filter by a negative resistor, which follows it
SHUNT_LINE = ".options rshunt=1e9\n"
RETRY_SHUNT_LINE = ".options rshunt=1e8\n"
RETRY_SCALE = 0.1
UNSHUNT = re.compile(r"^(rno_shunt\w* (\S+) 0 )(-[0-9.e+-]+)$", re.MULTILINE | re.IGNORECASE)
# the leakage run with the loop deck's shunt and its removal must read the node's offset across
# the filter resistor within this of the run with no shunt: one shunt left on the node moves it by
# over 5 mV, its own leakage by 10 to 60 uV
SHUNT_CHECK_V = 0.5e-3
OPERATING_POINT_FAILURE = "operating point could not be simulated"
RETRIES = []
# block runs on the 100 MOhm shunt; once one block run has needed it, the later ones take it at
# once, since a failed operating point costs as much as the run (five of eight ring runs at ss)
SHUNTED = []


def run_deck(deck, folder, params, name=None, block=False):
    """spice.run, and once more with a 100 MOhm shunt when ngspice found no operating point.

    block: a block run, which goes to the shunt at once after an earlier block run needed it."""
    name = name or Path(deck).name
    if not (block and SHUNTED):
        try:
            return spice.run(deck, folder, params, name=name)
        except BenchError:
            log = (Path(folder) / name).with_suffix(".log")
            if not log.exists() or OPERATING_POINT_FAILURE not in log.read_text():
                raise
        RETRIES.append(name)
        print(f"{name}: no operating point with a 1 GOhm shunt, run again with 100 MOhm")
    text = (spice.ROOT / deck).read_text()
    if text.count(SHUNT_LINE) != 1:
        raise BenchError(f"{deck}: no single shunt line to retry the operating point with")
    source = Path(folder) / f"source_shunt_{name}"
    source.write_text(UNSHUNT.sub(lambda match: f"{match.group(1)}{float(match.group(3)) * RETRY_SCALE:g}",
                                  text.replace(SHUNT_LINE, RETRY_SHUNT_LINE)))
    if block:
        SHUNTED.append(name)
    return spice.run(source, folder, params, name=f"shunt_{name}")


def bits(code, width, prefix):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


# RING

def ring_stop(frequency):
    """Run length (s) for the ring's 21st rise at frequency, with margin."""
    return RUN_MARGIN * (TIMED_TO_RISE + 1) / frequency + RUN_LEAD_S


def rise_frequency(times, ring, level):
    """Frequency from the eighth to the 20th rise of a ring record; None with fewer rises."""
    rises = crossings(times, ring, level)
    if len(rises) < TIMED_TO_RISE:
        return None
    first, last = rises[TIMED_FROM_RISE - 1], rises[TIMED_TO_RISE - 1]
    return (TIMED_TO_RISE - TIMED_FROM_RISE) / (last - first)


def ring_frequency(folder, corner, band, vcontrol, hold, stop, name):
    """The ring at band and vcontrol in a run stop seconds long; None when it falls short of 20 rises."""
    params = {"vcontrol": f"{vcontrol:.6g}", "hold": int(hold), "tstop": f"{stop * 1e9:.4f}n",
              **bits(band, 6, "b")}
    run_deck("benches/loop_ring.sp", folder, params, name=name, block=True)
    waves = read_waveforms(Path(folder) / "ring.txt", RING_COLUMNS)
    return rise_frequency(waves["time"], waves["ring"], corner["vdd"] / 2)


def measure_ring(folder, corner, band, vcontrol, hold, expected):
    """The ring's frequency, from a run sized for expected (Hz) and twice as long while short."""
    stop = ring_stop(expected)
    base = f"ring_{band}_{vcontrol:.3f}_{int(hold)}"
    for attempt in range(RUN_TRIES):
        name = f"{base}.sp" if attempt == 0 else f"{base}_{attempt + 1}.sp"
        frequency = ring_frequency(folder, corner, band, vcontrol, hold, stop, name)
        if frequency is not None:
            return frequency
        stop *= 2
    raise BenchError(f"ring at band {band} gave under {TIMED_TO_RISE} rises in {stop / 2e-9:.3g} ns")


def nearest_band(measured, candidates, target):
    """Candidate code whose measured frequency is nearest the target; the lower code on a tie."""
    missing = [code for code in candidates if code not in measured]
    if missing or not candidates:
        raise BenchError(f"band choice without a frequency for codes {missing}")
    return min(sorted(candidates), key=lambda code: abs(measured[code] - target))


def search_stop(measured, code, longest):
    """Run length (s) for the ring's 20th rise at code, from the period taken as linear in the code
    through the two measured codes nearest it, with 15% margin; longest before two are known."""
    if len(measured) < 2:
        return longest
    (first, period_first), (second, period_second) = [
        (known, 1 / measured[known]) for known in sorted(measured, key=lambda known: (abs(known - code), known))[:2]]
    period = period_first + (period_second - period_first) * (code - first) / (second - first)
    if period <= 0:
        return longest
    return min(ring_stop(1 / period), longest)


def search_frequency(folder, corner, band, vmid, measured, target):
    """The ring at vmid in a run cut to the predicted 20 rises, or to 20 rises at the search's floor
    below the target; None for a ring slower than that floor."""
    longest = ring_stop(SEARCH_FLOOR * target)
    stop = search_stop(measured, band, longest)
    name = f"ring_{band}_{vmid:.3f}_1.sp"
    frequency = ring_frequency(folder, corner, band, vmid, True, stop, name)
    if frequency is None and stop < longest:
        frequency = ring_frequency(folder, corner, band, vmid, True, longest, f"ring_{band}_{vmid:.3f}_1_2.sp")
    return frequency


def choose_band(folder, corner, target):
    """Binary search at the preset level of vmid, as the controller does, then the nearer of two."""
    vmid = spice.need(spice.run("benches/loop_bias.sp", folder, {}), "vmid")[0]
    band = 0
    measured = {}
    slow = set()
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        frequency = search_frequency(folder, corner, trial, vmid, measured, target)
        if frequency is None:
            slow.add(trial)
            continue
        measured[trial] = frequency
        if frequency > target:
            band = trial
    candidates = sorted({band, min(band + 1, 63)})
    for code in candidates:
        if code not in measured:
            # a code below the floor has run once for it already
            expected = SEARCH_FLOOR * target / (2 if code in slow else 1)
            measured[code] = measure_ring(folder, corner, code, vmid, True, expected)
    band = nearest_band(measured, candidates, target)
    return band, measured[band], vmid


def ring_table(folder, corner, band, vmid, at_vmid):
    """Frequency of the lock band at three control voltages around vmid, with the ring's bias filter
    bypassed.

    The filter (40 us at tt) keeps the level that the bypass gave it through the whole loop run
    after release. An operating point with the bypass open would give the node's DC level instead,
    which is the bench's, not the circuit's: the 1 GOhm shunt on the node and on the bypass's
    internal node pulls it 11 mV below the replica through the 10 MOhm filter resistor (17 mV with
    the former nmos bypass beside it, the ring 2.7% slower at tt, band 11), where the node's own
    leakage gives 0.03 mV.
    """
    controls = vmid + TABLE_STEP_V * np.array([-1.0, 0.0, 1.0])
    # the search has run the middle point already, with the same deck and timing
    frequencies = [measure_ring(folder, corner, band, controls[0], True, at_vmid), at_vmid,
                   measure_ring(folder, corner, band, controls[2], True, at_vmid)]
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

def pump_current(folder, code, vcontrol):
    """Up and down current of one code at vcontrol, pulsed as at lock (the pump bench's deck).

    The pump trims its sink from the real up and down currents, so a pump held in up or down
    alone rails that loop and reads wrong. One run at vcontrol itself, where three runs at 0.2 V,
    vdd/2 and vdd - 0.2 V were read between before.
    """
    return lock_currents(folder, code, f"{vcontrol:.6g}", f"current_{code}_lock")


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


def filter_values(netlist, corner, ring_input=RING_INPUT):
    """R, C1 and C2 of pll_lf, each capacitor on vctrl or the R-C1 junction added to its node, and
    the ring's control input on C2."""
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
    # the ring's control input is not in the netlist
    return resistor, nodes["zero"], nodes["vctrl"] + ring_input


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


# STAND-IN FIT

def quadratic(controls, frequencies, centre):
    """Gain (Hz/V) and curvature (Hz/V^2) at centre of the parabola through three table points."""
    controls = np.asarray(controls, dtype=float) - centre
    frequencies = np.asarray(frequencies, dtype=float)
    if len(controls) != 3 or len(frequencies) != 3 or not np.all(np.diff(controls) > 0):
        raise BenchError(f"the stand-in needs three rising table points, got {controls + centre}")
    curve, gain, _ = np.polyfit(controls, frequencies, 2)
    if gain <= 0:
        raise BenchError(f"the ring's gain at the lock point is not positive: {gain:.4g} Hz/V")
    return float(gain), float(curve)


def divider_delay(ring_edges, divider_edges):
    """Median time from the ring's last rising edge to each div_out rising edge (s), and its spread.

    A delay longer than a ring period reads one period short, which shifts the settling run's
    edges by under 0.2 ps at a 0.1% frequency change."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    delays = []
    for edge in np.asarray(divider_edges, dtype=float):
        before = ring_edges[ring_edges < edge]
        if len(before) == 0:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no div_out edge with a ring edge before it")
    delays = np.asarray(delays)
    return float(np.median(delays)), float(delays.max() - delays.min())


def rise_times(times, values, low, high):
    """20 to 80% time of every whole rising edge between low and high levels (s)."""
    lower = crossings(times, values, low + 0.2 * (high - low))
    upper = crossings(times, values, low + 0.8 * (high - low))
    rises = []
    for start in lower:
        after = upper[upper > start]
        if len(after) and not np.any((lower > start) & (lower < after[0])):
            rises.append(after[0] - start)
    if not rises:
        raise BenchError("no whole rising edge of div_out")
    return np.asarray(rises)


def fit_standin(folder, corner, band, control, modulation_hz, ratio):
    """Divider delay, div_out rise and the ring's vctrl load at the lock band and control.

    modulation_hz: the ring's frequency over N, so that its own current, on harmonics of that,
    drops out of the period read."""
    m, a = program(ratio)
    loaded = LOAD_S + 1 / modulation_hz
    start = loaded + FIT_LEAD_S
    stop = start + FIT_PERIODS / modulation_hz + FIT_TAIL_S
    params = {"vcontrol": f"{control:.6g}", "amplitude": FIT_AMPLITUDE_V, "fmodulation": modulation_hz,
              "tmodulation": start, "tstop": stop, "tmax": TIME_STEP, "tload": LOAD_S,
              "tperiod": 1 / modulation_hz,
              **bits(band, 6, "b"), **bits(m, 3, "mbit"), **bits(a, 2, "abit")}
    run_deck("benches/loop_fit.sp", folder, params, block=True)
    waves = read_waveforms(Path(folder) / "fit.txt", FIT_COLUMNS)
    times = waves["time"]
    level = corner["vdd"] / 2
    ring = crossings(times, waves["ring"], level)
    divider = crossings(times, waves["div_out"], level)
    # edges after the reload only
    divider = divider[divider > loaded]
    if len(divider) < 1 or len(ring) < 2 * ratio:
        raise BenchError(f"the fit run gave {len(divider)} div_out and {len(ring)} ring edges")
    delay, spread = divider_delay(ring, divider)
    late = times > start / 2
    rises = rise_times(times[late], waves["div_out"][late], 0.0, corner["vdd"])
    capacitance = input_capacitance(times, waves["current"], FIT_AMPLITUDE_V, modulation_hz,
                                    start, FIT_PERIODS)
    if not 0 < capacitance < 50e-15:
        raise BenchError(f"the ring's vctrl load reads {capacitance * 1e15:.3g} fF")
    return {"delay": delay, "delay_spread": spread, "rise": float(np.mean(rises)), "input": capacitance}


def sharpness(rise, divided_hz):
    """tanh(k sin) slope that gives div_out's 20 to 80% time at the divided frequency."""
    return 2 * np.arctanh(0.6) / (2 * np.pi * divided_hz * rise)


# RUNS

def loop_run(folder, band, code, ratio, reference_hz, tref, trelease, tstop, name, tpower=0.0):
    m, a = program(ratio)
    params = {
        "fref": reference_hz, "tref": tref, "trelease": trelease, "tstop": tstop, "tmax": TIME_STEP,
        "tpower": tpower, "tload": LOAD_S, "tperiod": 1 / reference_hz,
        **bits(band, 6, "b"), **bits(code, 6, "i"), **bits(m, 3, "mbit"), **bits(a, 2, "abit"),
    }
    return run_deck("benches/loop.sp", folder, params, name=name)


def first_feedback_edge(folder, corner, band, code, ratio, reference_hz, periods_tried=FIRST_EDGE_PERIODS):
    """A run with preset held and the reference low gives the divider edge that the loop run
    starts from: the last one, a whole divider period after the one before it."""
    for periods in periods_tried:
        loop_run(folder, band, code, ratio, reference_hz, tref=1.0, trelease=1.0,
                 tstop=LOAD_S + periods / reference_hz + 1e-9, name="loop_first_edge.sp")
        waves = read_waveforms(Path(folder) / "edges.txt")
        edges = crossings(waves["time"], waves["div_out"], corner["vdd"] / 2)
        try:
            return start_edge(edges, reference_hz, LOAD_S + 1 / reference_hz + RELEASE_LEAD_S)
        except BenchError:
            if periods == periods_tried[-1]:
                raise


def start_edge(edges, reference_hz, earliest):
    """Last divider edge, checked to come after earliest and one reference period, within 2%,
    after the edge before it, so that the divider counts its program there."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[-1] <= earliest:
        raise BenchError(f"no divider edge after {earliest * 1e9:.2f} ns with one before it: {edges}")
    period = edges[-1] - edges[-2]
    if abs(period * reference_hz - 1) > 0.02:
        raise BenchError(f"the divider's last period before the start is {period * 1e9:.3f} ns, "
                         f"not {1e9 / reference_hz:.3f} ns")
    return float(edges[-1])


def settling_top(folder, source=None):
    """pll_top with the ring, divider, post-divider and output buffer taken out and the stand-in in
    their place."""
    text = Path(source or spice.ROOT / "spice" / "pll_top.sp").read_text()
    lines = text.splitlines()
    removed = {"xring": 0, "xdivider": 0, "xpostdiv": 0, "xbuffer": 0, "cwire_ring": 0, "cwire_post_out": 0}
    kept = []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word in removed:
            removed[word] += 1
            continue
        kept.append("* RING AND DIVIDER STAND-IN" if line.strip() == "* RING, DIVIDER, POST-DIVIDER AND OUTPUT" else line)
    if any(count != 1 for count in removed.values()):
        raise BenchError(f"pll_top does not hold each of {sorted(removed)} once: {removed}")
    text = "\n".join(kept) + "\n"
    if text.count(".subckt pll_top ") != 1 or "\n.ends pll_top" not in text:
        raise BenchError("pll_top's subcircuit lines are not where the settling run expects them")
    text = text.replace(".subckt pll_top ", ".subckt pll_top_settling ").replace(".ends pll_top", (
        "xstandin vdd vss vctrl div_out ring_divider\n.ends pll_top_settling"))
    (Path(folder) / "standin.spice").write_text(text)


def settling_run(folder, band, code, ratio, reference_hz, tref, trelease, tstop, standin):
    """The settling run, at a shorter step where the first stops with the time step too small;
    returns the steps tried."""
    m, a = program(ratio)
    params = {
        "fref": reference_hz, "tref": tref, "trelease": trelease, "tstop": tstop,
        "ratio": ratio, "tfirst": tref + START_ERROR_S, **standin,
        **bits(band, 6, "b"), **bits(code, 6, "i"), **bits(m, 3, "mbit"), **bits(a, 2, "abit"),
    }
    settling_top(folder)
    deck = "benches/loop_settle.sp"
    netlist = "\n".join((Path(folder) / name).read_text() for name in ("cells.spice", "standin.spice"))
    check_unshunts(netlist + "\n" + (spice.ROOT / deck).read_text(), deck, top="pll_top_settling")
    for index, step in enumerate(SETTLING_STEPS):
        name = "loop_settle.sp" if index == 0 else f"loop_settle_{step}.sp"
        try:
            run_deck(deck, folder, {**params, "tmax": step}, name=name)
            return index + 1
        except BenchError as error:
            # ngspice exits 1 when the step collapses, so the log tells
            log = (Path(folder) / name).with_suffix(".log")
            collapsed = spice.stalled(log) or spice.STALL_TEXT in str(error).lower()
            if not collapsed or step == SETTLING_STEPS[-1]:
                raise
            print(f"settling run stopped at {step} steps with the time step too small; rerun at "
                  f"{SETTLING_STEPS[index + 1]}")


def run_edges(path, corner, names=EDGE_COLUMNS):
    """Waveforms and rising reference and divider edges of a loop run, checking preset's release."""
    waves = read_waveforms(path, names)
    times = waves["time"]
    level = corner["vdd"] / 2
    reference = crossings(times, waves["ref_in"], level)
    feedback = crossings(times, waves["div_out"], level)
    release = crossings(times, waves["preset"], level, -1)
    if len(reference) == 0 or len(release) != 1 or release[0] >= reference[0]:
        raise BenchError("preset is not released once before the first reference edge")
    return waves, reference, feedback


# TEN-CYCLE CHECKS

def divider_counts(ring_edges, feedback_edges):
    """Ring rising edges in each interval between consecutive divider edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(feedback_edges) < 2:
        raise BenchError(f"{len(feedback_edges)} divider edges, too few to count between")
    return [int(np.sum((ring_edges > start) & (ring_edges <= stop)))
            for start, stop in zip(feedback_edges[:-1], feedback_edges[1:])]


def count_figures(reference, feedback, ring_edges, ratio, cycles):
    """Miscounts over the run: divider intervals that are not N ring cycles, and the difference
    between the divider's and the reference's edge counts from the first reference edge on."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) != cycles:
        raise BenchError(f"{len(reference)} reference edges in a run of {cycles}")
    period = np.mean(np.diff(reference)) if len(reference) > 1 else 4e-9
    first, last = reference[0] - period / 2, reference[-1] + period / 2
    inside = feedback[(feedback > first) & (feedback <= last)]
    counts = divider_counts(ring_edges, inside)
    return {"divider_edges": len(inside), "reference_edges": len(reference), "counts": counts,
            "miscounts": abs(len(inside) - len(reference)) + sum(count != ratio for count in counts)}


def correction_right(errors, control):
    """True when the first correction moves the error toward zero and vctrl the way that does it.

    A late divider (positive error) needs a faster ring, so vctrl must rise, and the next error
    must be smaller on the same side."""
    errors = np.asarray(errors, dtype=float)
    control = np.asarray(control, dtype=float)
    if len(errors) < 2 or len(control) < 2 or errors[0] == 0:
        raise BenchError("the correction's sign needs two edges and a start error")
    sign = np.sign(errors[0])
    return bool(sign * (errors[0] - errors[1]) > 0 and sign * (control[1] - control[0]) > 0)


# RING BIAS FILTER

def shunted_nodes(netlist, net, top="pll_top"):
    """Nodes that carry the shunt on a net of top: the net itself and, for each transistor source
    or drain on it, the device's internal node behind its contact resistance (BSIM-CMG)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    cell = None
    for line in lines:
        words = [word.lower() for word in line.split()]
        if not words:
            continue
        if words[0] == ".subckt":
            cell = cells.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))
        elif words[0] == ".ends":
            cell = None
        elif cell is not None and not words[0].startswith(("*", ".")):
            cell[1].append(words)
    if top not in cells:
        raise BenchError(f"{top} is not in the netlist")
    pins = 0

    def visit(name, mapping, path, depth):
        nonlocal pins
        if depth > 20:
            raise BenchError(f"subcircuits nest too deep at {path}")
        ports, body = cells[name]
        for words in body:
            kind = words[0][0]
            if kind == "n":
                for terminal in (words[1], words[3]):
                    if mapping.get(terminal, path + terminal) == net:
                        pins += 1
            elif kind == "x":
                nets = [w for w in words[1:] if "=" not in w]
                child = nets[-1]
                if child not in cells:
                    raise BenchError(f"subcircuit {child} is not in the netlist")
                inner = {port: mapping.get(outer, path + outer) for port, outer in zip(cells[child][0], nets[:-1])}
                visit(child, inner, f"{path}{words[0]}.", depth + 1)

    visit(top, {}, "", 0)
    return 1 + pins


def check_unshunts(netlist, deck="benches/loop.sp", instance="xpll.", top="pll_top"):
    """Each negative resistor of a loop deck against the shunts that its net carries."""
    found = list(UNSHUNT.finditer((spice.ROOT / deck).read_text()))
    if not found:
        raise BenchError(f"{deck}: no resistor takes the shunt off a node")
    counts = {}
    for match in found:
        node = match.group(2).lower()
        if not node.startswith(instance):
            raise BenchError(f"{deck}: {node} is not inside {instance.rstrip('.')}")
        count = shunted_nodes(netlist, node[len(instance):], top)
        shunt = float(SHUNT_LINE.split("=")[1])
        if abs(float(match.group(3)) * count / shunt + 1) > 1e-3:
            raise BenchError(f"{deck}: {node} carries {count} shunts, so its resistor should be "
                             f"-{shunt / count:.4g}, not {match.group(3)}")
        counts[node[len(instance):]] = count
    return counts


def bias_unshunt(deck="benches/loop.sp", instance="xpll."):
    """The loop deck's resistor that takes the shunt off the ring's bias filter, for a deck that
    holds the ring at the top."""
    found = [match for match in UNSHUNT.finditer((spice.ROOT / deck).read_text())
             if match.group(2).lower() == f"{instance}xring.bias_ring"]
    if len(found) != 1:
        raise BenchError(f"{deck}: not one resistor that takes the shunt off the bias filter")
    return found[0].group(0).replace(instance, "", 1) + "\n"


def bias_leakage(folder, band, vcontrol):
    """Leakage (A) out of the ring's bias filter node with its bypass open and no shunt, the ring's
    starve current's gain to that node over its gain to vctrl (the ring's frequency follows that
    current alone), and the node's offset across the filter resistor with no shunt and with the
    loop deck's shunt and its removal (V), from operating points."""
    params = {"vcontrol": f"{vcontrol:.6g}", "step": LEAKAGE_STEP_V, **bits(band, 6, "b")}
    (Path(folder) / "shunt.spice").write_text("")
    result = spice.run("benches/loop_leakage.sp", folder, params)
    leakage, starve, by_control, by_bias, offset = spice.need(
        result, "leakage", "starve_na", "starve_control_na", "starve_bias_na", "offset")
    if by_control == starve:
        raise BenchError("the starve current does not move with vctrl")
    (Path(folder) / "shunt.spice").write_text(SHUNT_LINE + bias_unshunt())
    shunted = spice.need(spice.run("benches/loop_leakage.sp", folder, params, name="loop_leakage_shunt.sp"),
                         "offset")[0]
    if abs(shunted - offset) > SHUNT_CHECK_V:
        raise BenchError(f"the loop deck's shunt moves the bias filter's offset from {offset * 1e6:.3g} "
                         f"to {shunted * 1e6:.3g} uV: its removal does not match the node's shunts")
    return {"leakage": leakage, "gain": (by_bias - starve) / (by_control - starve), "offset": offset,
            "shunted": shunted}


def bias_drift(times, bias, release, window_start, stop):
    """Step of the bias filter node over the release (V), its drift from BIAS_STEP_S after the
    release to stop, and its drift from window_start to stop."""
    if not times[0] < release < release + BIAS_STEP_S < window_start < stop <= times[-1]:
        raise BenchError("the bias filter's record does not span the release and the window")
    held, opened, first, last = np.interp([release, release + BIAS_STEP_S, window_start, stop], times, bias)
    return {"step": float(opened - held), "drift": float(last - opened), "window": float(last - first)}


# MODEL

def model_errors(blocks, band, code, control, zero, first_error, count, ratio=DEFAULT_RATIO):
    """Phase error at each of count reference edges, from the same start as the transistor run.

    The first divider edge is placed so that the model's first error equals the transistors',
    since the first up pulse already speeds the ring before that edge.
    """
    if first_error <= 0:
        raise BenchError("the model is started with the divider edge after the reference edge")

    def run(first_edge, periods):
        plant = Plant(blocks, band, code, ratio, control=control, zero=zero, first_edge_s=first_edge)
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


def report(name, value, run, sources):
    spice.figure(name, value)
    sources.append((name, value, run))


def cpu_minutes():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=["split", "whole"], default="split")
    parser.add_argument("--divisor", type=int, choices=DIVISORS, default=DEFAULT_RATIO, help="N of the loop")
    parser.add_argument("--settle", type=int, default=None, help="reference cycles of loop before the window")
    arguments = parser.parse_args(argv)
    if arguments.settle is None:
        arguments.settle = SETTLING_CYCLES if arguments.form == "split" else WHOLE_SETTLE_CYCLES
    return arguments


def main():
    arguments = parse_arguments()
    ratio = arguments.divisor
    corner = spice.corner()
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR", "."))
    target = REFERENCE_HZ * ratio
    sources = []
    spice.figure("whole_form", int(arguments.form == "whole"))
    spice.figure("divisor", ratio)

    # BAND, RING TABLE AND PUMP
    # the band is the search's, nearest N x 250 MHz; the run's reference is then the ring's
    # frequency at vmid over N, so that vmid, where preset leaves the filter, is the lock voltage and
    # the run is a phase step alone, not the band's frequency error as well
    band, frequency, vmid = choose_band(folder, corner, target)
    reference_hz = frequency / ratio
    table = ring_table(folder, corner, band, vmid, frequency)
    vlock = lock_voltage(table, band, frequency)
    code = PUMP_CODES[ratio]
    up, down = pump_current(folder, code, vlock)
    # the ring's vctrl load from the fit run, in the model and the stand-in alike
    fit = fit_standin(folder, corner, band, vlock, reference_hz, ratio)
    resistor, c1, c2 = filter_values(Path(folder) / "cells.spice", corner, fit["input"])
    leakage = bias_leakage(folder, band, vlock)
    unshunted = check_unshunts((Path(folder) / "cells.spice").read_text())
    print("shunts taken off: " + ", ".join(f"{net} ({count} nodes)" for net, count in unshunted.items()))
    report("ring_band", band, BLOCKS, sources)
    report("vmid_preset_v", vmid, BLOCKS, sources)
    report("band_error_pct", 100 * (frequency - target) / target, BLOCKS, sources)
    report("reference_mhz", reference_hz / 1e6, BLOCKS, sources)
    gain, curve = quadratic(table.controls, table.frequencies[band], vlock)
    report("ring_gain_ghz_per_v", gain / 1e9, BLOCKS, sources)
    report("vctrl_lock_v", vlock, BLOCKS, sources)
    report("icp_code", code, BLOCKS, sources)
    report("icp_up_ua", up * 1e6, BLOCKS, sources)
    report("icp_down_ua", down * 1e6, BLOCKS, sources)
    report("divider_delay_ps", fit["delay"] * 1e12, FIT, sources)
    report("divider_delay_spread_ps", fit["delay_spread"] * 1e12, FIT, sources)
    report("div_out_rise_ps", fit["rise"] * 1e12, FIT, sources)
    report("ring_input_ff", fit["input"] * 1e15, FIT, sources)
    report("bias_filter_leakage_pa", leakage["leakage"] * 1e12, LEAKAGE, sources)
    report("bias_filter_gain_over_vctrl", leakage["gain"], LEAKAGE, sources)
    report("bias_filter_offset_uv", leakage["offset"] * 1e6, LEAKAGE, sources)
    report("bias_filter_shunted_offset_uv", leakage["shunted"] * 1e6, LEAKAGE, sources)
    blocks_cpu = cpu_minutes()

    # TRANSISTOR LOOP FROM THE STEP
    # ten reference cycles in the split form; long enough to settle in the whole form
    edge = first_feedback_edge(folder, corner, band, code, ratio, reference_hz)
    tref = edge - START_ERROR_S
    trelease = tref - RELEASE_LEAD_S
    whole = arguments.form == "whole"
    if whole:
        tstop = tref + (arguments.settle + WINDOW_CYCLES) / reference_hz + 0.5e-9
        tpower = tstop - WINDOW_CYCLES / reference_hz
        transistor_run = WHOLE
    else:
        tstop = tref + (TEN_CYCLES - 0.5) / reference_hz
        tpower = tstop - POWER_CYCLES / reference_hz
        transistor_run = TEN_CYCLE
    before = cpu_minutes()
    result = loop_run(folder, band, code, ratio, reference_hz, tref, trelease, tstop, "loop.sp", tpower)
    transistor_cpu = cpu_minutes() - before
    waves, reference, feedback = run_edges(Path(folder) / "edges.txt", corner)
    times = waves["time"]
    errors = phase_errors(reference, feedback)
    control = np.interp(reference, times, waves["vctrl"])
    zero = float(np.interp(reference[0], times, waves["zero"]))

    ring_edges = crossings(times, waves["ring"], corner["vdd"] / 2)
    counted = count_figures(reference, feedback, ring_edges, ratio, len(reference) if whole else TEN_CYCLES)
    right = correction_right(errors, control)
    report("start_error_ps", abs(errors[0]) * 1e12, transistor_run, sources)
    report("divider_edges", counted["divider_edges"], transistor_run, sources)
    report("reference_edges", counted["reference_edges"], transistor_run, sources)
    report("miscounts", counted["miscounts"], transistor_run, sources)
    report("wrong_correction", int(not right), transistor_run, sources)
    report("vctrl_kick_mv", vctrl_kick(times, waves["vctrl"], reference[0]) * 1e3, transistor_run, sources)
    report("vctrl_start_v", control[0], transistor_run, sources)
    idd = spice.need(result, "idd")[0]
    report("power_mw", -idd * corner["vdd"] * 1e3, transistor_run, sources)
    stub = times >= times[-1] - STUB_RING_CYCLES / frequency
    clock = stub_figures(times[stub], waves["stub_end"][stub])
    report("stub_swing_pct", 100 * (clock["top"] - clock["bottom"]) / corner["vdd"], transistor_run, sources)
    report("duty_error_pct", clock["duty_error_pct"], transistor_run, sources)
    report("stub_slew_ps", clock["slew"] * 1e12, transistor_run, sources)
    report("clock_ghz", clock["frequency"] / 1e9, transistor_run, sources)
    # the filter node after release, with no shunt on it; the window is the ten-cycle run's power
    # window in the split form
    release = crossings(times, waves["preset"], corner["vdd"] / 2, -1)[0]
    window = reference[-WINDOW_CYCLES] if whole else reference[-POWER_CYCLES]
    drift = bias_drift(times, waves["bias_filter"], release, window, times[-1])
    report("bias_filter_step_mv", drift["step"] * 1e3, transistor_run, sources)
    report("bias_filter_drift_uv", drift["drift"] * 1e6, transistor_run, sources)
    report("bias_filter_window_drift_uv", drift["window"] * 1e6, transistor_run, sources)
    report(f"{'whole' if whole else 'ten_cycle'}_cpu_minutes", transistor_cpu, transistor_run, sources)
    start = (times >= reference[0] - 0.4 * START_VIEW_S) & (times <= reference[0] + 0.6 * START_VIEW_S)
    write_table(Path(folder) / "start.csv", ("time_s", "vctrl_v", "preset_v"),
                [times[start] - reference[0], waves["vctrl"][start], waves["preset"][start]])

    def blocks_with(offset):
        return Blocks(ring=table, pump_up_a={code: up}, pump_down_a={code: down}, resistor_ohm=resistor,
                      c1_farad=c1, c2_farad=c2, vmid=vmid, vdd=corner["vdd"], static_offset_s=offset,
                      reference_hz=reference_hz)

    if whole:
        lock = lock_figures(errors)
        report("lock_error_ps", lock["lock_error"] * 1e12, WHOLE, sources)
        report("lock_drift_ps", lock["drift"] * 1e12, WHOLE, sources)
        report("static_offset_ps", lock["static_offset"] * 1e12, WHOLE, sources)
        report("undershoot_pct", max(0.0, -100 * np.min(errors) / errors[0]), WHOLE, sources)
        window_control = control[-WINDOW_CYCLES:]
        report("vctrl_window_drift_uv", 1e6 * (np.mean(window_control[-DRIFT_CYCLES:])
                                                - np.mean(window_control[:DRIFT_CYCLES])), WHOLE, sources)
        model = model_errors(blocks_with(lock["static_offset"]), band, code, control[0], zero, errors[0],
                             len(reference), ratio)
        report("model_lock_error_ps", np.max(np.abs(model[-WINDOW_CYCLES:])) * 1e12, WHOLE, sources)
        report("step_error_pct", 100 * np.max(np.abs(model - errors)) / abs(errors[0]), WHOLE, sources)
        write_table(Path(folder) / "lock.csv", ("reference_edge_s", "phase_error_s", "model_error_s", "vctrl_v"),
                    [reference - reference[0], errors, model, control])
        finish(folder, sources, blocks_cpu, counted, right)
        return

    # SETTLING RUN
    standin = {"flock": f"{frequency:.9g}", "vlock": f"{vlock:.6g}", "gain": f"{gain:.6g}",
               "curve": f"{curve:.6g}", "cinput": f"{fit['input']:.4g}", "delay": f"{fit['delay']:.4g}",
               "sharpness": f"{sharpness(fit['rise'], reference_hz):.4g}"}
    settle_stop = tref + (arguments.settle + WINDOW_CYCLES) / reference_hz + 0.5e-9
    before = cpu_minutes()
    tries = settling_run(folder, band, code, ratio, reference_hz, tref, trelease, settle_stop, standin)
    report("settling_cpu_minutes", cpu_minutes() - before, SETTLING, sources)
    report("settling_step_retries", tries - 1, SETTLING, sources)
    settle_waves, settle_reference, settle_feedback = run_edges(Path(folder) / "settling.txt", corner,
                                                                 SETTLING_COLUMNS)
    settle_errors = phase_errors(settle_reference, settle_feedback)
    settle_control = np.interp(settle_reference, settle_waves["time"], settle_waves["vctrl"])
    settle_zero = float(np.interp(settle_reference[0], settle_waves["time"], settle_waves["zero"]))
    lock = lock_figures(settle_errors)
    report("settling_start_error_ps", abs(settle_errors[0]) * 1e12, SETTLING, sources)
    report("lock_error_ps", lock["lock_error"] * 1e12, SETTLING, sources)
    report("lock_drift_ps", lock["drift"] * 1e12, SETTLING, sources)
    report("static_offset_ps", lock["static_offset"] * 1e12, SETTLING, sources)
    report("undershoot_pct", max(0.0, -100 * np.min(settle_errors) / settle_errors[0]), SETTLING, sources)

    # MODEL FROM EACH START
    # the model carries the settling run's static offset; the ten-cycle run is the row, the
    # settling run's comparison is printed as information
    blocks = blocks_with(lock["static_offset"])
    model = model_errors(blocks, band, code, control[0], zero, errors[0], len(reference), ratio)
    report("step_error_pct", 100 * np.max(np.abs(model - errors)) / abs(errors[0]), TEN_CYCLE, sources)
    settle_model = model_errors(blocks, band, code, settle_control[0], settle_zero, settle_errors[0],
                                len(settle_reference), ratio)
    report("settling_step_error_pct",
           100 * np.max(np.abs(settle_model - settle_errors)) / abs(settle_errors[0]), SETTLING, sources)
    report("model_lock_error_ps", np.max(np.abs(settle_model[-WINDOW_CYCLES:])) * 1e12, SETTLING, sources)

    write_table(Path(folder) / "lock.csv", ("reference_edge_s", "phase_error_s", "model_error_s", "vctrl_v"),
                [settle_reference - settle_reference[0], settle_errors, settle_model, settle_control])
    write_table(Path(folder) / "ten_cycles.csv", ("reference_edge_s", "phase_error_s", "model_error_s", "vctrl_v"),
                [reference - reference[0], errors, model, control])
    finish(folder, sources, blocks_cpu, counted, right)


def finish(folder, sources, blocks_cpu, counted, right):
    """CPU time, the run of each figure, and a failure when the transistor run miscounted or
    corrected the wrong way, since then no figure of the split form stands."""
    report("operating_point_retries", len(RETRIES), "every run of the bench", sources)
    report("shunt_block_runs", len(SHUNTED), BLOCKS, sources)
    report("blocks_cpu_minutes", blocks_cpu, BLOCKS, sources)
    report("cpu_minutes", cpu_minutes(), "whole bench", sources)
    with open(Path(folder) / "figures.csv", "w") as table:
        table.write("figure,value,run\n")
        for name, value, run in sources:
            table.write(f"{name},{value:.6g},\"{run}\"\n")
    for name, _, run in sources:
        print(f"run of {name}: {run}")
    # the rows loop_count and loop_correction judge these
    if counted["miscounts"] or not right:
        print(f"ten-cycle run: divider intervals {counted['counts']}, "
              f"{'right' if right else 'wrong'} correction", file=sys.stderr)


if __name__ == "__main__":
    spice.main_guard(main)
