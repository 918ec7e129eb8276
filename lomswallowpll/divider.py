import argparse
import math
import re
import resource
import sys
import threading
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lomswallowpll import spice

# The division row asks for every N from 1.0 to 7.2 GHz. We run every N at 7.2 GHz and the swallow
# extremes at 1.0 GHz, and the prescaler alone at 1.0 GHz in both moduli; the prescaler bench sweeps
# it to its ceiling. The counters are static and see only the prescaler's output, whose period at
# any input between the end points lies between the periods already run, so a miscount in the
# middle would need either a prescaler failure, which the prescaler bench would show, or a dynamic
# node that leaks, which the 1.0 GHz runs bound. make divider-sweep runs every N at 1.0 to 7.2 GHz
# outside CI. The ceilings live in their own bench, a short one, at which the divider fault is aimed

# WHOLE DIVIDER
PROGRAMS = tuple(range(16, 25))
TOP_GHZ = 7.2
LOW_END_GHZ = 1.0
LOW_END_PROGRAMS = (16, 19)  # A = 0 and A = 3
# power over the counted period of the N = 24 run at 7.2 GHz, an upper bound on the architecture's
# 6 GHz figure: a run of its own at 6 GHz cost up to a minute with its stalled first attempt
POWER_PROGRAM = 24
SWEEP_GHZ = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.2)
# periods counted in each run, from the first div_out edge: the initial state is a state of N's own
# sequence, so the first period is a whole one
PERIODS_EACH = 1
PERIODS_AFTER_LOAD = 1  # after a reload's first edge, which ends one whole period already
LOAD_PROGRAMS = (16, 20, 24)
LOAD_WIDTH = 4e-9
# the reload pulse rises this far into the first input cycle, a phase apart for each N, so that the
# reloads meet the clock at different phases; it is held through the first div_out edge's frame
LOAD_PHASES = {16: 0.37, 20: 0.66, 24: 0.95}
# the first div_out edge after the pulse came N - 0.5 to N + 0.4 input cycles late at every corner
# and wire load (c82f208), N - 1.1 to N - 0.1 at tt, ss and ff at a078259, or about 2N where the
# pulse meets a terminal cycle. Run for N + 1 first and rerun for 2N + 1 only when the counted
# period is cut short, so the common case pays N less
LOAD_ALLOWANCE = 1
SETTLE_CYCLES = 1  # after the last counted edge
EDGE = 10e-12
# 25 steps a cycle against 50 move div_out and clock edges under 0.3 ps at 7.2 GHz (ss, wire_div 2);
# at 20 the error control adds the steps back, and trap stalls at ff
STEPS_PER_CYCLE = 25
# at 1 GHz and below: 10 steps a cycle stalls trap at tt with doubled wires, even at trtol 1, and
# gear reruns it; 50 is the step that runs through at every corner for the prescaler alone
LOW_END_STEPS_PER_CYCLE = 50
# the whole divider at 1 GHz: the error control sets the step near every edge at trtol 1, and 15
# steps a cycle only lengthen the quiet half-cycles, against 50 a ninth fewer Newton iterations and
# edges within 0.3 ps (tt, ss and ff, doubled wires); 10 stalls trap at tt with doubled wires
WHOLE_LOW_END_STEPS_PER_CYCLE = 15
# the cycles before the first div_out edge of a run at 1 GHz or below, which only carry the start
# state to the terminal cycle, run at 7.2 GHz: a seventh fewer iterations, and div_out and counter
# clock edges within 0.3 ps of the clock edge before them against a run all at 1 GHz
WARM_GHZ = TOP_GHZ
# trap at reltol 3e-3 halves a run against the default 1e-3 and moves edges under 0.3 ps at 7.2 GHz
# (tt). At 1 GHz and below its step collapses at a counter edge, where every static flip-flop
# switches at once, so runs there start with a tighter truncation error (trtol 1); gear is last
INTEGRATION = ("method=trap reltol=3e-3", "method=trap reltol=3e-3 trtol=1", "method=gear")
# whole-divider and ring runs: 1 mV in place of 1 uV for Newton's node test near ground, a fifteenth
# fewer iterations at 7.2 GHz and edges within 0.05 ps (ss, wire_div 2), ring 0.015% faster. The
# prescaler runs, shared with the prescaler bench, keep the default
NEWTON = "vntol=1e-3"

# RING CEILING
CEILING_PROGRAMS = (16, 24)
# size the first ring run: band 0 ran at 7.17 GHz at its slowest (ss, wire_div 2, a078259). The
# next is sized at the frequency that the first read, and a run cut short reruns sized at the
# floor, which band 0 exceeds at every corner
RING_SIZE_GHZ = 7.0
RING_FLOOR_GHZ = 6.0
RING_START = 0.3e-9  # the starve mirror settles after the ring's kick
# 4 ps against 2 ps: ring 0.2% slower, div_out edges within 20 ps after 8 ns (ss, wire_div 2)
RING_STEP = 4e-12

# PRESCALER ALONE
MODULI = (4, 5)
PRESCALERS = ("pll_prescaler", "prescaler_conventional")
# keep 50 steps a cycle near the ceiling: at 25 the conventional prescaler divided by 5 at 18.55 GHz
# (ss), where at 50 it divides by 6
PRESCALER_STEPS_PER_CYCLE = 50
PRESCALER_WARM = 1  # output periods skipped from the operating point
PRESCALER_PERIODS = 3
LOW_END_PERIODS = 3
PRESCALER_PORTS = ("vdd", "vss", "clock", "modulus_b", "q1", "q2", "q2_b", "q3")
SUPPLIES = {"vdd", "vss", "0", "gnd"}
BUFFER_DEPTH = 6

# COUNTER STATE
# two ring edges before the counter edge that starts a period's terminal cycle: the prescaler in
# state 110, the program count at 2, the swallow count at A - (M - 2) or 0, no load pending. The
# ring clock and count_clock are low at t = 0, so every master latch follows its input and every
# slave latch holds the level set here; the first div_out edge comes about four ring edges later
PRESCALER_STATE = {"q1": 1, "q2": 1, "q2_b": 0, "q3": 0}
# flip-flop output: level, with its complement and slave (slave = NOT q)
FLIP_FLOPS = {"program0": 0, "program1": 1, "program2": 0, "load_count": 0, "load_frame_b": 1,
              "terminal_held_b": 1}
# N = 19 (M = 4, A = 3) still holds a swallow of 1 at count 2. Set it: with the swallow spent, the
# first period read 18 at ss with doubled wires
SWALLOW = ("swallow0", "swallow1")
FLIP_FLOP_COMPLEMENTS = {"load_frame_b": "load_frame", "terminal_held_b": "terminal_held"}
# TSPC flip-flops of the load synchroniser: load_sync1 is NOT div_load
SYNCHRONISER = {"load_sync1": 1, "load_sync2": 0}
# the output flip-flop: div_out = its slave node, output_b between them
OUTPUT = {"div_out": 0, "xoutput.slave": 0, "output_b": 1}
FIRST_EDGE_CYCLES = 4
COUNT_CLOCK = "count_clock"
# each counter flip-flop inverts count_clock locally; the farthest of them gives the skew
COUNT_CLOCK_B = "xprogram0.clock_b"


# time and node of a collapsed time step in an ngspice log
STALL = re.compile(r"timestep too small; time = (\S+?),.*?node \"?([^\"\s]+)", re.IGNORECASE)


class MeasureError(spice.BenchError):
    pass


# PROGRAM

def program_bits(ratio):
    """Bits (m0, m1, m2, a0, a1) of N = 4M + A."""
    modulus, swallow = divmod(ratio, 4)
    if not 4 <= modulus <= 6:
        raise ValueError(f"N = {ratio} is outside 16 to 27")
    return (modulus & 1, modulus >> 1 & 1, modulus >> 2 & 1, swallow & 1, swallow >> 1 & 1)


def ratio_of_bits(m0, m1, m2, a0, a1):
    return 4 * (m0 + 2 * m1 + 4 * m2) + a0 + 2 * a1


def swallow_at_count_two(ratio):
    modulus, swallow = divmod(ratio, 4)
    return max(swallow - (modulus - 2), 0)


def state_levels(ratio):
    """Logic level of every pll_div net set at t = 0 for N = ratio."""
    levels = dict(PRESCALER_STATE)
    count = swallow_at_count_two(ratio)
    flops = dict(FLIP_FLOPS, **{bit: count >> index & 1 for index, bit in enumerate(SWALLOW)})
    for flop, level in flops.items():
        levels[flop] = level
        levels[FLIP_FLOP_COMPLEMENTS.get(flop, flop + "_b")] = 1 - level
        levels[f"x{flop}.slave"] = 1 - level
    levels.update(SYNCHRONISER)
    levels.update(OUTPUT)
    # program latches, closed since the last reload: latch node = q
    for bit, level in zip(("m0", "m1", "m2", "a0", "a1"), program_bits(ratio)):
        levels[f"program_{bit}"] = level
        levels[f"program_{bit}_b"] = 1 - level
        levels[f"xprogram_{bit}.node"] = level
    return levels


def state_lines(ratio, vdd, instance="xdivider"):
    """.ic lines that start pll_div two ring edges before a terminal cycle."""
    return "".join(f".ic v({instance}.{net})={level * vdd:g}\n" for net, level in state_levels(ratio).items())


# WAVEFORM MEASURES

def crossings(time, values, threshold, rising=True):
    """Interpolated times where values cross threshold in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if rising:
        index = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    else:
        index = np.nonzero((values[:-1] > threshold) & (values[1:] <= threshold))[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, values, threshold):
    return crossings(time, values, threshold, rising=True)


def read_waves(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file: {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            with warnings.catch_warnings():
                # an empty file is caught below as too short
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"garbled waveform file {path}: {error}") from error
    if not names or data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise MeasureError(f"garbled waveform file: {path}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"garbled waveform file, time going back: {path}")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def wave(waves, name):
    if name not in waves:
        raise MeasureError(f"waveform {name} missing")
    return waves[name]


def divided_periods(time, clock, output, vdd, start=0.0):
    """(start, end, input edges) for every output period that begins at or after start."""
    threshold = vdd / 2
    clock_edges = rising_edges(time, clock, threshold)
    output_edges = rising_edges(time, output, threshold)
    output_edges = output_edges[output_edges >= start]
    periods = []
    for begin, end in zip(output_edges[:-1], output_edges[1:]):
        periods.append((begin, end, int(np.count_nonzero((clock_edges > begin) & (clock_edges <= end)))))
    return periods, clock_edges, output_edges


def prescaler_counts(waves, vdd, modulus, period, warm=PRESCALER_WARM, needed=PRESCALER_PERIODS):
    """Wrong and missing prescaler periods after warm output periods.

    A period is right when both the input edges seen at clk and the time over the source's period
    give the modulus, so that a driver that stops swinging can't pass for a divider that counts.
    """
    time = wave(waves, "time")
    periods, _, _ = divided_periods(time, wave(waves, "v(clk)"), wave(waves, "v(q2)"), vdd)
    counted = periods[warm:warm + needed]
    wrong = sum(1 for begin, end, edges in counted
                if edges != modulus or round((end - begin) / period) != modulus)
    return wrong, needed - len(counted)


def high_minimum(time, values, vdd):
    """Lowest level of a clock while high, as a fraction of vdd.

    High spans from a rise through 70% to the next fall through 30%, so that a dip to mid-supply
    stays inside its pulse. The edges are left out by taking the span from the first sample where
    the rise stops climbing to the last before the fall, both at or above 90%: a sample still on
    the rising edge above 90% would read the time step, not the level.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rises = crossings(time, values, 0.7 * vdd, rising=True)
    falls = crossings(time, values, 0.3 * vdd, rising=False)
    lowest = None
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        inside = (time >= rise) & (time <= later[0]) & (values >= 0.9 * vdd)
        index = np.nonzero(inside)[0]
        if len(index) == 0:
            raise MeasureError(f"clock pulse at {rise:.4g} s never reaches 90% of the supply")
        first, last = index[0], index[-1]
        start = first
        while start < last and values[start + 1] > values[start]:
            start += 1
        end = last
        while end > first and values[end - 1] > values[end]:
            end -= 1
        start, end = min(start, end), max(start, end)
        level = float(values[start:end + 1].min()) / vdd
        lowest = level if lowest is None else min(lowest, level)
    if lowest is None:
        raise MeasureError("no complete high pulse")
    return lowest


def phase_skew(time, clock, clock_b, vdd):
    """Largest time between a clock phase's edge and the opposite edge of its complement (s).

    An edge pairs with the nearest opposite edge within half the clock's shortest period, so that
    an edge at the end of the record, whose partner falls after it, is left out.
    """
    threshold = vdd / 2
    worst = None
    for rising in (True, False):
        edges = crossings(time, clock, threshold, rising)
        opposite = crossings(time, clock_b, threshold, not rising)
        if len(edges) < 2 or len(opposite) == 0:
            raise MeasureError("no counter clock edges")
        reach = 0.5 * np.min(np.diff(edges))
        for edge in edges:
            gap = np.min(np.abs(opposite - edge))
            if gap < reach:
                worst = gap if worst is None else max(worst, gap)
    if worst is None:
        raise MeasureError("no counter clock edge meets its complement")
    return worst


def clock_to_output(time, clock, output, vdd, period):
    """Largest time from the latest clock crossing to each rising output edge (s)."""
    threshold = vdd / 2
    clock_edges = np.sort(np.concatenate([crossings(time, clock, threshold, True),
                                          crossings(time, clock, threshold, False)]))
    delays = []
    for edge in rising_edges(time, output, threshold):
        before = clock_edges[clock_edges < edge]
        if len(before) == 0:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no div_out edge after a clock edge")
    worst = max(delays)
    if worst >= 0.5 * period:
        raise MeasureError(f"clock to div_out {worst * 1e12:.0f} ps is not under half a period")
    return worst


def average_power(time, current, vdd, start, end):
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasureError("power window is empty")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(np.asarray(current)[window], time[window])) / span * vdd


def whole_counts(waves, vdd, ratio, period, load_at=None, periods_each=PERIODS_EACH, start=0.0):
    """Wrong and missing periods of a whole-divider run, and the reload's latency.

    Without a reload the periods counted start at the first div_out edge at or after start, the end
    of a warm start's fast cycles. With one, the pulse comes before the first div_out edge of the
    initial state, which the reload must hold off: a first edge within FIRST_EDGE_CYCLES + 2 input
    cycles of t = 0 means the reload was missed. The periods counted start at that first edge, and
    the latency is in input cycles.
    """
    time = wave(waves, "time")
    periods, _, edges = divided_periods(time, wave(waves, "v(clk)"), wave(waves, "v(div_out)"), vdd)
    result = {"periods": [], "wrong": 0, "missing": 0, "restart_missed": 0, "edges": edges}
    if load_at is None:
        counted = [period_edges for period_edges in periods if period_edges[0] >= start][:periods_each]
    else:
        after = np.nonzero(edges > load_at)[0]
        if len(after) == 0:
            result["missing"] = periods_each
            result["restart_missed"] = 1
            return result
        first = after[0]
        result["latency_cycles"] = (edges[first] - load_at) / period
        if first > 0 or edges[first] < (FIRST_EDGE_CYCLES + 2) * period:
            result["restart_missed"] = 1
        counted = periods[first:first + periods_each]
    result["periods"] = counted
    result["wrong"] = sum(1 for _, _, count in counted if count != ratio)
    result["missing"] = periods_each - len(counted)
    return result


# PRESCALER HARNESS

def subcircuit(text, cell):
    """Ports and element lines of one subcircuit in a netlist."""
    ports = None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            if len(words) > 1 and words[1].lower() == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if low.startswith(".ends"):
            return ports, lines
        if line.startswith("+"):
            raise MeasureError(f"{cell}: continuation lines are not read")
        if line and not line.startswith(("*", ".")):
            lines.append(line)
    raise MeasureError(f"subcircuit {cell} missing from the netlist")


def _cells(text):
    """Ports, default parameters and element lines of every subcircuit, by lower-case name."""
    cells = {}
    for raw in text.splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            cells[words[1].lower()] = (ports, defaults, subcircuit(text, words[1].lower())[1])
    return cells


def _substitute(word, values):
    """A device word with the parameters of its instance put in."""
    if "=" not in word:
        return word
    key, value = word.split("=", 1)
    value = re.sub(r"\b[A-Za-z_]\w*\b", lambda match: values.get(match.group(0), match.group(0)), value)
    return f"{key}={value}"


def flatten(text, cell, keep=PRESCALERS):
    """Ports and element lines of a cell with its symbols expanded in place.

    Instances of the cells in keep stay instances. An inner net takes its hierarchical name as ngspice
    prints it (xprogram0.slave), a device its own name joined to its instance path.
    """
    cells = _cells(text)
    if cell.lower() not in cells:
        raise MeasureError(f"subcircuit {cell} missing from the netlist")
    flat = []

    def expand(lines, nets, values, path):
        def net(name):
            if name in nets:
                return nets[name]
            return name if not path or name.lower() in SUPPLIES else ".".join(path + [name])

        for line in lines:
            words = line.split()
            kind = words[0][0].upper()
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [_substitute(word, values) for word in words[1:] if "=" in word]
            child_cell = positional[-1].lower() if kind == "X" else None
            if child_cell in cells and child_cell not in keep:
                ports, defaults, child = cells[child_cell]
                if len(ports) != len(positional) - 1:
                    raise MeasureError(f"{words[0]} has {len(positional) - 1} nets for {len(ports)} ports")
                child_values = dict(defaults, **dict(word.split("=", 1) for word in parameters))
                expand(child, dict(zip(ports, map(net, positional[:-1]))), child_values, path + [words[0]])
                continue
            count = {"N": 4, "C": 2, "R": 2, "X": len(positional) - 1}.get(kind)
            if count is None:
                raise MeasureError(f"{cell}: element {words[0]} is not read")
            name = "_".join([words[0]] + path)
            flat.append(" ".join([name] + [net(word) for word in positional[:count]] + positional[count:]
                                 + parameters))

    ports, _, lines = cells[cell.lower()]
    expand(lines, {}, {}, [])
    return ports, flat


def harness(text, prescaler, buffered=True):
    """pll_div's input buffer and the loads on the prescaler's ports, around one prescaler.

    The buffer is the inverter chain from clk to the prescaler's clock; unbuffered, the harness's
    clock port is the prescaler's clock net itself. Every other device of pll_div (symbols
    expanded) whose gate is on a
    kept net is copied as a load, its other nets renamed so that it drives nothing here, and every
    capacitor on a kept or renamed net is copied. A power-down device on a kept net is copied with
    its gate at vss, off as in normal operation.
    """
    ports, lines = flatten(text, "pll_div")
    clk = ports[2]
    instances = [line for line in lines if line.split()[0].lower() == "xprescaler"]
    if len(instances) != 1:
        raise MeasureError("pll_div holds no single instance xprescaler")
    words = [word for word in instances[0].split()[1:] if "=" not in word]
    nets, cell = words[:-1], words[-1]
    if cell.lower() != "pll_prescaler" or len(nets) != len(PRESCALER_PORTS):
        raise MeasureError(f"xprescaler is {cell} with {len(nets)} nets, not pll_prescaler with 8")
    named = dict(zip(PRESCALER_PORTS, nets))

    devices = []
    capacitors = []
    for line in lines:
        kind = line[0].upper()
        if kind == "N":
            devices.append(line.split())
        elif kind == "C":
            capacitors.append(line.split())

    # INPUT BUFFER
    buffer_nets = [named["clock"]]
    buffer = []
    for _ in range(BUFFER_DEPTH):
        drivers = [device for device in devices if device[1] == buffer_nets[-1]]
        gates = {device[2] for device in drivers}
        if len(drivers) != 2 or len(gates) != 1 or {device[3] for device in drivers} != {"vdd", "vss"}:
            raise MeasureError(f"the clock buffer at {buffer_nets[-1]} is not an inverter")
        buffer += drivers
        (gate,) = gates
        if gate == clk:
            break
        buffer_nets.append(gate)
    else:
        raise MeasureError(f"no inverter chain from {clk} to {named['clock']}")

    # PORT LOADS
    if not buffered:
        buffer, buffer_nets, clk = [], [named["clock"]], named["clock"]
    kept = set(nets) | set(buffer_nets) | {clk}

    def rename(net):
        return net if net in kept or net.lower() in SUPPLIES else "load_" + net.replace(".", "_")

    body = []
    for device in buffer:
        body.append(" ".join(device))
    for device in devices:
        if device[2] == "pd" and "pd" in ports and any(net in kept for net in (device[1], device[3])):
            # a power-down pull-down on a prescaler net: its drain loads the net, its gate is off
            body.append(" ".join([device[0], rename(device[1]), "vss", rename(device[3]), device[4]] + device[5:]))
            continue
        if any(device is chosen for chosen in buffer) or device[2] not in kept:
            continue
        if any(net in kept and net.lower() not in SUPPLIES for net in (device[1], device[3])):
            raise MeasureError(f"device {device[0]} of pll_div drives a prescaler net from {device[2]}")
        body.append(" ".join([device[0], rename(device[1]), device[2], rename(device[3]), device[4]] + device[5:]))
    loaded = {net for line in body for net in line.split()[1:5]}
    for capacitor in capacitors:
        if rename(capacitor[1]) in loaded | kept and capacitor[2].lower() in SUPPLIES:
            body.append(" ".join([capacitor[0], rename(capacitor[1])] + capacitor[2:]))
    body.append(f"Xprescaler {' '.join(nets)} {prescaler}")
    outside = ["vdd", "vss", clk] + [named[port] for port in PRESCALER_PORTS[3:]]
    return "\n".join([f".subckt prescaler_harness {' '.join(outside)}"] + body + [".ends"]) + "\n"


# RUNS

def run_with_retries(deck, folder, params, newton="", clocks=None):
    """Run a deck; a time step that collapses is retried with the next integration settings.

    clocks, for the whole-divider deck, holds the clock sources to try in turn, each through the
    settings: the first source only at the first settings.
    """
    period = params.get("period", 0.0)
    settings = INTEGRATION[1:] if period >= 1e-9 / LOW_END_GHZ else INTEGRATION
    attempts = [(options, None) for options in settings]
    if clocks:
        attempts = [(settings[0], clocks[0])] + [(options, clocks[-1]) for options in settings]
        attempts = attempts if len(clocks) > 1 else attempts[1:]
    for attempt, (options, clock) in enumerate(attempts):
        (folder / "integration.spice").write_text(f".options {options} {newton}".rstrip() + "\n")
        if clock is not None:
            (folder / "clock.spice").write_text(clock)
        try:
            return spice.run(deck, folder, params)
        except spice.BenchError:
            log = folder / Path(deck).with_suffix(".log").name
            if not spice.stalled(log) or attempt == len(attempts) - 1:
                raise
            # keep the stalled attempt's log, which names the node and time. Print neither in
            # ngspice's words: signoff voids a run whose output reads as a simulator error
            kept = log.rename(log.with_suffix(f".stalled{attempt}.log"))
            where = STALL.search(kept.read_text())
            stall = f"at {float(where[1]) * 1e9:.4g} ns on {where[2]}" if where else f"(see {kept.name})"
            following, source = attempts[attempt + 1]
            with_source = "" if source == clock else " and the next clock source"
            print(f"{folder.name}: time step collapsed {stall}; retrying with {following}{with_source}",
                  file=sys.stderr)


def clock_params(ghz, cycles, steps=STEPS_PER_CYCLE, low_end_steps=LOW_END_STEPS_PER_CYCLE):
    period = 1e-9 / ghz
    step = period / (low_end_steps if ghz <= LOW_END_GHZ else steps)
    return {"period": period, "edge": min(EDGE, period / 5), "tstep": step, "tmax": step,
            "tstop": cycles * period}


def clock_source(params, warm=0, marked=True):
    """Clock driver's source, with the same trapezoid in every form.

    Each cycle starts high for half a period and falls, so that clk rises in its middle. A pulse
    source breaks the time step at both ends of both ramps, where ngspice restarts it at a tenth
    of the last. Marked, at one frequency, a B source draws the trapezoid with no breaks, and a PWL
    source that drives nothing marks only the ramps' ends, where clk switches. With warm cycles at
    WARM_GHZ first, the source is a PWL through every corner.
    """
    edge, period = params["edge"], params["period"]
    if not warm and not marked:
        return "Vclock clock_gate 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})\n"
    if not warm:
        marks = []
        for cycle in range(math.ceil(params["tstop"] / period) + 1):
            marks += [(cycle + 0.5) * period + edge, (cycle + 1) * period + edge]
        phase = "time - {period/2} - {period}*floor((time - {period/2})/{period})"
        ramp = f"(abs({phase} - {{(period/2+edge)/2}}) - {{(period/2-edge)/2}})/{{edge}}"
        return (f"Bclock clock_gate 0 V = time < {{period/2}} ? {{vdd}} : {{vdd}}*min(1, max(0, {ramp}))\n"
                f"Vmark mark 0 pwl(0 0 {' '.join(f'{moment:.12g} 0' for moment in marks)})\n"
                "Rmark mark 0 1k\n")
    fast = 1e-9 / WARM_GHZ
    points = [(0.0, 1)]
    start = 0.0
    for length in [fast] * warm + [period] * math.ceil((params["tstop"] - warm * fast) / period):
        points += [(start + length / 2, 1), (start + length / 2 + edge, 0), (start + length, 0),
                   (start + length + edge, 1)]
        start += length
    corners = " ".join(f"{moment:.12g} {'{vdd}' if level else 0}" for moment, level in points)
    return f"Vclock clock_gate 0 pwl({corners})\n"


def prescaler_folder(base, name, prescaler, text, buffered=True):
    folder = spice.prepare(base / name, include_top=False)
    (folder / "prescaler_harness.spice").write_text(harness(text, prescaler, buffered))
    (folder / "prescaler_conventional.spice").write_text(
        (spice.ROOT / "benches" / "prescaler_conventional.sp").read_text())
    return folder


def prescaler_run(base, corner, text, prescaler, modulus, ghz, periods, tag, buffered=True):
    """Wrong and missing periods of one prescaler in one modulus at one frequency, and its waves.

    Buffered, pll_div's input buffer drives the prescaler (divider_prescaler.sp); unbuffered, the
    bench's own inverter chain drives the prescaler's clock net (prescaler.sp).
    """
    folder = prescaler_folder(base, f"prescaler_{prescaler}_div{modulus}_{tag}", prescaler, text, buffered)
    cycles = (PRESCALER_WARM + periods + 1.5) * modulus
    params = dict(clock_params(ghz, cycles, PRESCALER_STEPS_PER_CYCLE), modulus_b=int(modulus == 4))
    deck = "divider_prescaler.sp" if buffered else "prescaler.sp"
    spice.need(run_with_retries(spice.ROOT / "benches" / deck, folder, params), "points")
    waves = read_waves(folder / "prescaler_waves.txt")
    counts = prescaler_counts(waves, corner["vdd"], modulus, params["period"], needed=periods)
    return counts, waves, params["period"]


def low_end_run(base, corner, text, modulus, ghz):
    counts, _, _ = prescaler_run(base, corner, text, "pll_prescaler", modulus, ghz, LOW_END_PERIODS,
                                 f"{ghz:g}ghz")
    return ("low", modulus, ghz), counts


def first_edge_cycles(ratio):
    """Input cycles through the clock edge that gives the first div_out edge from the counter state.

    clk rises half a cycle before each cycle's end. A terminal cycle that divides by 5 (a swallow
    left at count two, N = 19) holds the edge a cycle later.
    """
    return FIRST_EDGE_CYCLES + (1 if swallow_at_count_two(ratio) else 0)


def whole_cycles(ratio, load, late=False):
    """Input cycles of a whole-divider run, through the edge that closes its counted period.

    Without a reload the first div_out edge comes a clock-to-output delay after the clock edge half
    a cycle before first_edge_cycles (3.8 to 4.2 cycles from t = 0 at 7.2 GHz, tt, ss and ff).
    """
    if load:
        latency = (2 if late else 1) * ratio + LOAD_ALLOWANCE + 1
        return 1 + latency + PERIODS_AFTER_LOAD * ratio + SETTLE_CYCLES
    return first_edge_cycles(ratio) + PERIODS_EACH * ratio + SETTLE_CYCLES


def whole_run(base, corner, ghz, ratio, load=True):
    """One whole-divider run from the counter state, with a reload pulse early in the run."""
    period = 1e-9 / ghz
    vdd = corner["vdd"]
    folder = spice.prepare(base / f"whole_{ghz:g}ghz_n{ratio}", include_top=False)
    (folder / "divider_state.spice").write_text(state_lines(ratio, vdd))
    load_at = LOAD_PHASES.get(ratio, 0.5) * period if load else 1.0
    periods_each = PERIODS_AFTER_LOAD if load else PERIODS_EACH
    # a warm start runs every cycle before the one that holds the first div_out edge at WARM_GHZ,
    # and counts from after them
    warm = first_edge_cycles(ratio) - 1 if ghz <= LOW_END_GHZ and not load else 0
    warm_end = warm / WARM_GHZ * 1e-9
    for late in (False, True) if load else (False,):
        cycles = whole_cycles(ratio, load, late)
        params = clock_params(ghz, cycles, low_end_steps=WHOLE_LOW_END_STEPS_PER_CYCLE)
        if warm:
            # at 1 GHz the last counted edge comes under half a cycle after its clock edge
            # (clock_to_output fails the run otherwise), so the settling cycle is left out
            params["tstop"] = warm_end + (cycles - warm - SETTLE_CYCLES) * period
        params.update(zip(("m0", "m1", "m2", "a0", "a1"), program_bits(ratio)))
        params.update(load_at=load_at, load_width=LOAD_WIDTH)
        # the marked clock was checked at 7.2 GHz only: below, a step can span a whole ramp. A run
        # that stalls with it reruns with the pulse source, as the bench ran at a078259, before the
        # tighter settings (7.2 GHz, N = 20 at ff)
        clocks = [clock_source(params, warm, marked=False)]
        if ghz == TOP_GHZ:
            clocks = [clock_source(params), clock_source(params, marked=False)]
        deck = spice.ROOT / "benches" / "divider.sp"
        spice.need(run_with_retries(deck, folder, params, NEWTON, clocks), "points")
        waves = read_waves(folder / "divider_waves.txt")
        result = whole_counts(waves, vdd, ratio, period, load_at if load else None, periods_each, warm_end)
        if not result["missing"]:
            break
        if load and not late:
            print(f"{folder.name}: counted period cut short, rerun with room for a reload a period late",
                  file=sys.stderr)
    time = waves["time"]
    result["skew"] = phase_skew(time, wave(waves, f"v(xdivider.{COUNT_CLOCK})"),
                                wave(waves, f"v(xdivider.{COUNT_CLOCK_B})"), vdd)
    result["high"] = high_minimum(time, wave(waves, "v(div_out)"), vdd)
    if ghz <= LOW_END_GHZ:
        result["delay"] = clock_to_output(time, wave(waves, "v(clk)"), wave(waves, "v(div_out)"), vdd, period)
    # a run with no counted period has its miscount already, and prints no power
    if ghz == TOP_GHZ and ratio == POWER_PROGRAM and result["periods"]:
        begin, end, _ = result["periods"][0]
        result["power"] = average_power(time, wave(waves, "i(vdivider)"), vdd, begin, end)
    return (ghz, ratio), result


def ring_run(base, corner, ratio, size_ghz=RING_SIZE_GHZ):
    """Ring, bias and divider at band 0 with vctrl at vdd, from the counter state."""
    vdd = corner["vdd"]
    folder = spice.prepare(base / f"ring_n{ratio}", include_top=False)
    (folder / "divider_state.spice").write_text(state_lines(ratio, vdd))
    cycles = whole_cycles(ratio, load=False)
    for ghz in (size_ghz, RING_FLOOR_GHZ):
        params = {"tstep": RING_STEP, "tmax": RING_STEP, "tstop": RING_START + cycles * 1e-9 / ghz}
        params.update(zip(("m0", "m1", "m2", "a0", "a1"), program_bits(ratio)))
        deck = spice.ROOT / "benches" / "divider_ring.sp"
        spice.need(run_with_retries(deck, folder, params, NEWTON), "points")
        waves = read_waves(folder / "divider_waves.txt")
        time = waves["time"]
        clock = rising_edges(time, wave(waves, "v(clk)"), vdd / 2)
        settled = clock[clock >= RING_START]
        if len(settled) >= 20:
            ring_hz = (len(settled) - 1) / (settled[-1] - settled[0])
            result = whole_counts(waves, vdd, ratio, 1 / ring_hz)
            if not result["missing"]:
                break
        if ghz == RING_FLOOR_GHZ:
            if len(settled) < 20:
                raise MeasureError("too few ring edges to measure its frequency")
            break
        print(f"{folder.name}: ring slower than {ghz:g} GHz, rerun sized at {RING_FLOOR_GHZ:g} GHz",
              file=sys.stderr)
    result["ring_hz"] = ring_hz
    result["skew"] = phase_skew(time, wave(waves, f"v(xdivider.{COUNT_CLOCK})"),
                                wave(waves, f"v(xdivider.{COUNT_CLOCK_B})"), vdd)
    result["high"] = high_minimum(time, wave(waves, "v(div_out)"), vdd)
    return ("ring", ratio), result


def ring_runs(base, corner):
    """Every ring run in turn, each after the first sized at the ring frequency that it read."""
    results = []
    size_ghz = RING_SIZE_GHZ
    for ratio in CEILING_PROGRAMS:
        key, result = ring_run(base, corner, ratio, size_ghz)
        results.append((key, result))
        size_ghz = max(size_ghz, result["ring_hz"] / 1e9)
    return results


# FIGURES

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def group_of(function, args):
    if function is low_end_run:
        return "prescaler low end"
    if function is ring_runs:
        return "ring"
    return f"whole {args[2]:g} GHz"


class CpuLedger:
    """CPU of the decks by group of runs; exact with one deck at a time, shared out when they overlap."""

    def __init__(self):
        self.lock = threading.Lock()
        self.groups = {}
        self.tasks = {}

    def timed(self, group, function, *args):
        before = children_cpu()
        try:
            return function(*args)
        finally:
            with self.lock:
                self.groups[group] = self.groups.get(group, 0.0) + children_cpu() - before
                self.tasks[group] = self.tasks.get(group, 0) + 1

    def report(self, jobs):
        note = "" if jobs == 1 else f" (decks overlap at {jobs} jobs: each group holds some of the others)"
        for group, seconds in self.groups.items():
            print(f"cpu {group}: {seconds / 60:.2f} minutes in {self.tasks[group]} tasks{note}", file=sys.stderr)


def check_netlist(text, cells=("pll_div", "pll_prescaler", "pll_vco", "pll_bias")):
    for cell in cells:
        if f".subckt {cell} " not in text.lower():
            raise spice.BenchError(f"cell {cell} is missing from the netlist")


def bench(jobs, sweep=False):
    corner = spice.corner()
    base = Path(spice.environment("SIGNOFF_DIR"))
    text = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    check_netlist(text)
    harness(text, "pll_prescaler")

    tasks = [(low_end_run, (base, corner, text, modulus, LOW_END_GHZ)) for modulus in MODULI]
    frequencies = SWEEP_GHZ if sweep else (TOP_GHZ,)
    for ghz in frequencies:
        for ratio in PROGRAMS:
            tasks.append((whole_run, (base, corner, ghz, ratio, ghz == TOP_GHZ and ratio in LOAD_PROGRAMS)))
    if not sweep:
        for ratio in LOW_END_PROGRAMS:
            tasks.append((whole_run, (base, corner, LOW_END_GHZ, ratio, False)))
    tasks.append((ring_runs, (base, corner)))

    ledger = CpuLedger()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(ledger.timed, group_of(function, args), function, *args) for function, args in tasks]
        results = {}
        for future in futures:
            outcome = future.result()
            results.update(outcome if isinstance(outcome, list) else [outcome])
    ledger.report(jobs)
    return figures(results, frequencies)


def figures(results, frequencies):
    out = {}
    miscounts = 0
    latencies = []
    for ghz in frequencies:
        for ratio in PROGRAMS:
            result = results[(ghz, ratio)]
            bad = result["wrong"] + result["missing"] + result["restart_missed"]
            miscounts += bad
            if "latency_cycles" in result:
                latencies.append((ratio, result["latency_cycles"]))
            counts = " ".join(str(count) for _, _, count in result["periods"])
            reload = ""
            if "latency_cycles" in result:
                reload = (f", reload after {result['latency_cycles']:.2f} cycles"
                          f"{', restart missed' if result['restart_missed'] else ''}")
            print(f"{ghz:g} GHz N = {ratio}: periods {counts}{reload}", file=sys.stderr)
    low_end = 0
    for ratio in LOW_END_PROGRAMS:
        result = results[(LOW_END_GHZ, ratio)]
        low_end += result["wrong"] + result["missing"] + result["restart_missed"]
    if LOW_END_GHZ not in frequencies:
        miscounts += low_end
    prescaler_low = sum(sum(results[("low", modulus, LOW_END_GHZ)]) for modulus in MODULI)
    miscounts += prescaler_low
    out["miscounts"] = miscounts
    out["low_end_miscounts"] = low_end + prescaler_low

    ceiling = sum(results[("ring", ratio)]["wrong"] + results[("ring", ratio)]["missing"]
                  for ratio in CEILING_PROGRAMS)
    out["ceiling_miscounts"] = ceiling
    out["ring_ceiling_ghz"] = min(results[("ring", ratio)]["ring_hz"] for ratio in CEILING_PROGRAMS) / 1e9

    whole = [result for result in results.values() if isinstance(result, dict) and "skew" in result]
    out["count_clock_skew_ps"] = max(result["skew"] for result in whole) * 1e12
    out["div_out_high_min_pct"] = min(result["high"] for result in whole) * 100
    # the latency is N plus the synchroniser and frame; its spread is that excess over the N loaded
    excess = [latency - ratio for ratio, latency in latencies]
    out["load_latency_cycles"] = max(latency for _, latency in latencies)
    out["load_latency_spread_cycles"] = max(excess) - min(excess)
    out["delay_ps"] = max(results[(LOW_END_GHZ, ratio)]["delay"] for ratio in LOW_END_PROGRAMS) * 1e12
    if "power" in results[(TOP_GHZ, POWER_PROGRAM)]:
        out["top_power_uw"] = results[(TOP_GHZ, POWER_PROGRAM)]["power"] * 1e6
    return out


def main():
    parser = argparse.ArgumentParser(description="Divider bench: every N at 7.2 GHz, the low end at 1.0 GHz "
                                                 "and the ring's ceiling.")
    # one deck at a time under signoff, which runs the benches and wire loads side by side
    parser.add_argument("--jobs", type=int, default=1, help="decks simulated at once")
    parser.add_argument("--sweep", action="store_true", help="every N at every frequency from 1.0 to 7.2 GHz")
    args = parser.parse_args()
    for name, value in bench(args.jobs, args.sweep).items():
        spice.figure(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
