import argparse
import csv
import math
import resource
import textwrap
import sys
from pathlib import Path

import numpy as np

from lomswallowpll import model, pump, ring_input, spice
from lomswallowpll.registers import PUMP_CODES, REFERENCE_HZ

BAND_HZ = (1e4, 1e8)  # integration band of the specification's jitter row
DIVISOR = 24
CARRIER_HZ = DIVISOR * REFERENCE_HZ
GRID_HZ = np.logspace(3, 9, 121)  # 20 points a decade, 1 kHz to 1 GHz
REFERENCE_FLOOR_DBC = -150.0
BOLTZMANN = 1.380649e-23
RING_SOURCES = ("ring", "bias")
LOOP_SOURCES = ("pump", "detector", "resistor", "divider", "reference")
SOURCES = RING_SOURCES + LOOP_SOURCES
SPECTRA_FILE = "phase_noise.csv"

PULSE_DECK = "benches/jitter_pulse.sp"
PUMP_DECK = "benches/jitter_pump.sp"
DIVIDER_DECK = "benches/jitter_divider.sp"
DETECTOR_DECK = "benches/jitter_detector.sp"
PUMP_STATES = ("off", "up", "down", "both")
# 20 kicks on ring1 and 6 on each other node; the doubled-kick check feeds no spectrum and is left
# to the ring noise bench
RING_KICKS = 20

# FILTER
# the ring's control input is measured at the corner (ring_input)
RESISTOR_OHM = 8e3
C1_FARAD = 8e-12
C2_FARAD = 180e-15
WIRE_FARAD = 0.15e-15

# div_out is retimed on the ring clock, so its edge passes five stages after the ring node: the
# two input buffers, the output flip-flop's slave gate and its two output inverters. Each is
# counted with the jitter of the output stage, the only one simulated; the prescaler and the
# counters are off the path
DIVIDER_PATH_STAGES = 5


# DETECTOR STAGES
# each edge of the detector at lock, stage by stage: name, the path it lies on, the nodes held at a
# level (1 for vdd, 0 for vss; ref and fb are the inputs, the rest nets inside pll_pfd), the node
# held at mid-swing and whether it drives the pump's switches. The stage's inputs sit at their levels
# after the edge and the next stage's output at its level before, so that no gain at the next
# stage's trip point multiplies the load. reset is set through delay2, the input of its gate.
# up_b steers the source into vctrl, dn the sink
DETECTOR_STAGES = (
    ("up_eval", "up", {"ref": 1, "xearly.pre": 1, "delay2": 1, "early": 0}, "xearly.eval", False),
    ("up_early", "up", {"ref": 1, "xearly.eval": 0, "delay2": 1, "early_inverse": 1, "up_b": 1}, "early", False),
    ("up_drive", "up", {"ref": 1, "early": 1, "early_pass": 1, "delay2": 1}, "up_b", True),
    ("down_eval", "down", {"fb": 1, "xlate.pre": 1, "delay2": 1, "late": 0}, "xlate.eval", False),
    ("down_late", "down", {"fb": 1, "xlate.eval": 0, "delay2": 1, "late_inverse": 1, "dn_b": 1}, "late", False),
    ("down_inverse", "down", {"fb": 1, "late": 1, "delay2": 1, "dn": 0}, "late_inverse", False),
    ("down_drive", "down", {"fb": 1, "late_inverse": 0, "delay2": 1}, "dn", True),
    ("up_reset_pre", "up", {"ref": 1, "delay2": 0, "xearly.eval": 0, "xearly.pre_b": 0}, "xearly.pre", False),
    ("up_reset_eval", "up", {"ref": 1, "delay2": 0, "xearly.pre": 0, "early": 1}, "xearly.eval", False),
    ("up_reset_early", "up", {"ref": 1, "delay2": 0, "xearly.eval": 1, "early_inverse": 0, "up_b": 0}, "early",
     False),
    ("up_reset_drive", "up", {"ref": 1, "delay2": 0, "early": 0, "early_pass": 0}, "up_b", True),
    ("down_reset_pre", "down", {"fb": 1, "delay2": 0, "xlate.eval": 0, "xlate.pre_b": 0}, "xlate.pre", False),
    ("down_reset_eval", "down", {"fb": 1, "delay2": 0, "xlate.pre": 0, "late": 1}, "xlate.eval", False),
    ("down_reset_late", "down", {"fb": 1, "delay2": 0, "xlate.eval": 1, "late_inverse": 0, "dn_b": 0}, "late",
     False),
    ("down_reset_inverse", "down", {"fb": 1, "delay2": 0, "late": 0, "dn": 1}, "late_inverse", False),
    ("down_reset_drive", "down", {"fb": 1, "delay2": 0, "late_inverse": 1}, "dn", True),
    ("reset_and", "common", {"ref": 1, "fb": 1, "early": 1, "late": 1, "delay1": 0}, "both_b", False),
    ("reset_delay1", "common", {"ref": 1, "fb": 1, "both_b": 0, "delay2": 1}, "delay1", False),
    ("reset_delay2", "common", {"ref": 1, "fb": 1, "delay1": 1, "reset": 0}, "delay2", False),
    ("reset_nand", "common", {"ref": 1, "fb": 1, "delay2": 0, "xearly.pre": 1, "xlate.pre": 1}, "reset", False),
)
DETECTOR_PORTS = ("ref", "fb", "preset", "up", "up_b", "dn", "dn_b", "lock_window", "lock_window_wide")
PUMP_PORTS = ("up", "up_b", "dn", "dn_b")
DETECTOR_FILE = "detector_stages.spice"
DETECTOR_STAGES_FILE = "detector_stages.csv"


class JitterError(ValueError):
    pass


# INTEGRATOR


def _power_law_area(f1, f2, s1, s2):
    """Exact integral of the power law through (f1, s1) and (f2, s2)."""
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)


def _check_spectrum(offsets_hz, ssb_dbc_hz, band):
    offsets = np.asarray(offsets_hz, dtype=float)
    levels = np.asarray(ssb_dbc_hz, dtype=float)
    if offsets.ndim != 1 or levels.shape != offsets.shape:
        raise JitterError(f"offsets ({offsets.shape}) and levels ({levels.shape}) differ in shape")
    if len(offsets) < 2:
        raise JitterError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))):
        raise JitterError("spectrum holds NaN or infinite values")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must be positive and strictly increasing")
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"band {low:g} to {high:g} Hz is not a band")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise JitterError(f"data from {offsets[0]:g} to {offsets[-1]:g} Hz do not cover the band "
                          f"{low:g} to {high:g} Hz")
    return offsets, levels


def phase_variance(offsets_hz, ssb_dbc_hz, band=BAND_HZ):
    """Phase variance (rad^2) from SSB phase noise L(f) in dBc/Hz over band.

    The phase density is 2 x 10^(L/10) rad^2/Hz. Between points L(f) is taken as a straight line
    against log f, a power law, which is integrated exactly; the band edges are placed on the
    same lines.
    """
    offsets, levels = _check_spectrum(offsets_hz, ssb_dbc_hz, band)
    density = 10 ** (levels / 10)
    low, high = band
    total = 0.0
    for index in range(len(offsets) - 1):
        f1, f2 = offsets[index], offsets[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        slope = math.log(density[index + 1] / density[index]) / math.log(f2 / f1)
        s_start = density[index] * (start / f1) ** slope
        s_stop = density[index] * (stop / f1) ** slope
        total += _power_law_area(start, stop, s_start, s_stop)
    return 2 * total


def rms_jitter_s(offsets_hz, ssb_dbc_hz, carrier_hz=CARRIER_HZ, band=BAND_HZ):
    """RMS jitter (s) at the carrier, sqrt(2 int 10^(L/10) df) / (2 pi f0)."""
    if not carrier_hz > 0:
        raise JitterError(f"carrier {carrier_hz} Hz is not positive")
    return math.sqrt(phase_variance(offsets_hz, ssb_dbc_hz, band)) / (2 * math.pi * carrier_hz)


def read_spectra(path):
    """Offsets (Hz) and {column: L (dBc/Hz)} from a CSV with an offset_hz column."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such spectrum file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise JitterError(f"{path}: empty spectrum file")
    header = [cell.strip() for cell in rows[0]]
    if "offset_hz" not in header or len(header) < 2 or len(set(header)) != len(header):
        raise JitterError(f"{path}: header must hold offset_hz and one column a source, once each")
    if len(rows) < 3:
        raise JitterError(f"{path}: fewer than two data rows")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise JitterError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values.append([float(cell) for cell in row])
        except ValueError as error:
            raise JitterError(f"{path}: line {number} is not numbers: {error}") from error
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: NaN or infinite value")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    offsets = columns.pop("offset_hz")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise JitterError(f"{path}: offsets must be positive and strictly increasing")
    return offsets, columns


def write_spectra(path, offsets_hz, columns):
    names = list(columns)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *names])
        for index, offset in enumerate(offsets_hz):
            writer.writerow([f"{offset:.6e}", *(f"{columns[name][index]:.4f}" for name in names)])
    return Path(path)


def file_jitter_s(path, column="total", carrier_hz=CARRIER_HZ, band=BAND_HZ):
    offsets, columns = read_spectra(path)
    if column not in columns:
        raise JitterError(f"{path}: no column {column}")
    try:
        return rms_jitter_s(offsets, columns[column], carrier_hz, band)
    except JitterError as error:
        raise JitterError(f"{path}: {error}") from error


def worst(jitters):
    """(name, value) of the largest of {name: jitter}; NaN or an empty set is an error."""
    if not jitters:
        raise JitterError("no inputs to pick the worst from")
    for name, value in jitters.items():
        if not math.isfinite(value) or value < 0:
            raise JitterError(f"{name}: jitter {value} is not a finite non-negative number")
    name = max(jitters, key=lambda key: jitters[key])
    return name, jitters[name]


def worst_file(paths, column="total", carrier_hz=CARRIER_HZ, band=BAND_HZ):
    """The worst of several spectrum files (corners): (path, jitter in s)."""
    return worst({str(path): file_jitter_s(path, column, carrier_hz, band) for path in paths})


# LOOP TRANSFER
# inputs are one-sided phase densities (rad^2/Hz) at the detector's input, or free-running
# SSB phase noise of the ring; outputs are SSB phase noise at the carrier (dBc/Hz)


def pump_input_density(loop, current_density):
    """Pump current noise (A^2/Hz) referred to the detector input through Icp / 2 pi."""
    return np.asarray(current_density, dtype=float) / (loop.pump_a / (2 * math.pi)) ** 2


def resistor_input_density(loop, offsets_hz, temperature_k):
    """Filter resistor's 4kTR as the pump current that would give the same control voltage.

    A voltage v in series with R moves vctrl by v C1 / (C1 + C2 + s R C1 C2), which is Z(s)
    times v s C1 / (1 + s R C1), so C2 drops out.
    """
    s = 2j * math.pi * np.asarray(offsets_hz, dtype=float)
    voltage = 4 * BOLTZMANN * temperature_k * loop.resistor_ohm
    current = voltage * np.abs(s * loop.c1_farad / (1 + s * loop.resistor_ohm * loop.c1_farad)) ** 2
    return pump_input_density(loop, current)


def edge_input_density(offsets_hz, edge_jitter_s, reference_hz=REFERENCE_HZ):
    """White edge jitter, one sample a reference period, as phase at the reference."""
    variance = (2 * math.pi * reference_hz * edge_jitter_s) ** 2
    return np.full(len(offsets_hz), 2 * variance / reference_hz)


def reference_input_density(offsets_hz, floor_dbc=REFERENCE_FLOOR_DBC):
    return np.full(len(offsets_hz), 2 * 10 ** (floor_dbc / 10))


def combine(loop, offsets_hz, inputs, ring):
    """Output SSB phase noise by source and in total (dBc/Hz).

    inputs: {source: phase density at the detector input}, through N G / (1 + G).
    ring: {source: free-running SSB phase noise of the ring}, through 1 / (1 + G).
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    low_pass = np.abs(model.closed_loop(offsets, loop)) ** 2
    high_pass = np.abs(model.error_transfer(offsets, loop)) ** 2
    densities = {}
    for name, density in inputs.items():
        densities[name] = np.asarray(density, dtype=float) * low_pass
    for name, level in ring.items():
        densities[name] = 2 * 10 ** (np.asarray(level, dtype=float) / 10) * high_pass
    for name, density in densities.items():
        if density.shape != offsets.shape or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise JitterError(f"source {name}: density not positive and finite on every offset")
    total = sum(densities.values())
    spectra = {name: 10 * np.log10(density / 2) for name, density in densities.items()}
    spectra["total"] = 10 * np.log10(total / 2)
    return spectra


def jitter_figures(offsets_hz, spectra, carrier_hz=CARRIER_HZ, band=BAND_HZ):
    figures = {"jitter_ps": 1e12 * rms_jitter_s(offsets_hz, spectra["total"], carrier_hz, band)}
    for name in spectra:
        if name != "total":
            figures[f"jitter_{name}_ps"] = 1e12 * rms_jitter_s(offsets_hz, spectra[name], carrier_hz, band)
    return figures


# DECKS


def bits(code, prefix):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(6)}



def on_fractions(results, reference_hz=REFERENCE_HZ):
    """Share of the reference period in each steering state, from one pair of lock pulses."""
    up_rise, up_fall, down_rise, down_fall = spice.need(results, "up_rise", "up_fall", "down_rise", "down_fall")
    up, down = up_fall - up_rise, down_fall - down_rise
    for label, width in (("up", up), ("down", down)):
        if not 0 < width < 1e-9:
            raise spice.BenchError(f"{label} pulse width {1e12 * width:.1f} ps is not a lock pulse")
    both = min(up_fall, down_fall) - max(up_rise, down_rise)
    if both <= 0:
        raise spice.BenchError("up and down pulses do not overlap at lock")
    fractions = {"both": both * reference_hz, "up": (up - both) * reference_hz,
                 "down": (down - both) * reference_hz}
    fractions["off"] = 1 - sum(fractions.values())
    return fractions


def read_noise(path):
    """Frequency (Hz) and density (A/sqrt(Hz)) from a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise spice.BenchError(f"{path}: no noise spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.BenchError(f"{path}: garbled noise spectrum: {error}") from error
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise spice.BenchError(f"{path}: garbled noise spectrum")
    return data[:, 0], data[:, 1]


def _log_interpolate(frequencies, values, offsets):
    if offsets[0] < frequencies[0] or offsets[-1] > frequencies[-1]:
        raise spice.BenchError("noise spectrum does not cover the offset grid")
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(values)))


def pump_current_density(folder, fractions, offsets_hz):
    """Pump output current noise (A^2/Hz) averaged over the steering states at lock.

    Each state's density is weighted by its share of the period. That is exact for white noise,
    which folds from every harmonic of the switching; flicker below the reference only passes the
    mean, share squared, so the weighting bounds the flicker part from above.
    """
    total = np.zeros(len(offsets_hz))
    for state in PUMP_STATES:
        frequencies, density = read_noise(Path(folder) / f"noise_{state}.txt")
        total += fractions[state] * _log_interpolate(frequencies, density ** 2, offsets_hz)
    return total


def detector_stages_text(stages=DETECTOR_STAGES, first=0):
    """One pll_pfd a stage, its holding sources, and the control lines that read each stage.

    first: the index of the first stage, which names its nets and results."""
    lines = []
    for index, (name, path, held_levels, node, pump) in enumerate(stages, start=first):
        nets = {port: f"{port}_{index}" for port in DETECTOR_PORTS}
        instance = f"xd{index}"
        lines.append(f"* {name}")
        if pump:
            # the switch gates load the detector's outputs
            lines += [f"vcontrol{index} control{index} 0 {{control}}",
                      f"xbias{index} vdd vss low nbias{index} pbias{index} vmid{index} low pll_bias",
                      f"xpump{index} vdd vss {' '.join(nets[port] for port in PUMP_PORTS)} "
                      f"icp0 icp1 icp2 icp3 icp4 icp5 nbias{index} pbias{index} control{index} low pll_cp",
                      f"cwire{index}_nbias nbias{index} vss 0.15f", f"cwire{index}_pbias pbias{index} vss 0.15f",
                      f"cwire{index}_vmid vmid{index} vss 0.15f",
                      # the bias has a second, zero-current state
                      f".nodeset v(nbias{index})=0.36 v(pbias{index})={{vdd-0.36}}"]
        lines.append(f"{instance} vdd vss {' '.join(nets[port] for port in DETECTOR_PORTS)} pll_pfd")
        levels = {"ref": 0, "fb": 0, "preset": 0, **held_levels}
        for level_node, level in levels.items():
            net = nets[level_node] if level_node in nets else f"{instance}.{level_node}"
            lines.append(f"vlevel{index}_{level_node.replace('.', '_')} {net} 0 {{{level}*vdd}}")
        held = nets[node] if node in nets else f"{instance}.{node}"
        lines += [f"vsense{index} {held} hold{index} 0", f"vhold{index} hold{index} 0 {{vdd/2}} ac 1",
                  f"hsense{index} sense{index} 0 vsense{index} 1"]
        for port in DETECTOR_PORTS[3:]:
            lines.append(f"cwire{index}_{port} {nets[port]} vss 0.15f")
    indices = range(first, first + len(stages))
    lines += ["", ".control", "op"]
    for index in indices:
        lines += [f"let current = i(vsense{index})", f'echo "result edge_current_{index} = $&current"']
    # every holding source is driven at once: the copies share only ideal supplies
    lines += ["ac lin 1 1g 1g"]
    for index in indices:
        lines += [f"let susceptance = imag(i(vsense{index}))", f'echo "result susceptance_{index} = $&susceptance"']
    for index in indices:
        lines += [f"noise v(sense{index}) vhold{index} lin 2 1g 2g", "setplot previous",
                  "let density = onoise_spectrum[0]", f'echo "result noise_density_{index} = $&density"']
    lines += [".endc", ""]
    return "\n".join(lines)


def stage_jitter(current, susceptance, density, vdd):
    """Edge jitter (s) of one stage: its channel noise S_i over the time the edge takes to
    mid-swing, t = C (vdd / 2) / I, gives S_i t / (2 I^2); and the stage's C."""
    current = abs(current)
    capacitance = abs(susceptance) / (2 * math.pi * 1e9)
    if current <= 0 or capacitance <= 0 or density <= 0:
        raise spice.BenchError(f"edge: current {current}, capacitance {capacitance}, noise {density}")
    duration = capacitance * vdd / 2 / current
    return math.sqrt(density ** 2 * duration / (2 * current ** 2)), capacitance


def detector_edge_jitter(results, vdd, mismatch, stages=DETECTOR_STAGES):
    """The detector's jitter (s) on the pulse difference that the pump turns into charge, and each
    stage's jitter by name.

    Each path's stages add; the reset path shared by both pulses moves both falling edges together,
    so it enters only through the pump's mismatch, (up - down) over their mean."""
    variance = 0.0
    by_stage = {}
    for index, (name, path, _, _, _) in enumerate(stages):
        current, susceptance, density = spice.need(results, f"edge_current_{index}", f"susceptance_{index}",
                                                   f"noise_density_{index}")
        if abs(current) < 1e-6:
            raise spice.BenchError(f"detector stage {name}: {current:.3g} A at mid-swing is no edge")
        jitter, _ = stage_jitter(current, susceptance, density, vdd)
        by_stage[name] = jitter
        variance += jitter ** 2 * (mismatch ** 2 if path == "common" else 1.0)
    return math.sqrt(variance), by_stage


def divider_edge_jitter(results, vdd):
    """Edge jitter (s) of div_out from its output stage, counted over the whole path.

    The pull-up's channel noise S_i is integrated over the time the edge takes to mid-swing,
    t = C (vdd / 2) / I, so one stage gives S_i t / (2 I^2).
    """
    current, susceptance, density = spice.need(results, "edge_current", "susceptance", "noise_density")
    capacitance = abs(susceptance) / (2 * math.pi * 1e9)
    if current <= 0 or capacitance <= 0 or density <= 0:
        raise spice.BenchError(f"divider edge: current {current}, capacitance {capacitance}, noise {density}")
    duration = capacitance * vdd / 2 / current
    stage = density ** 2 * duration / (2 * current ** 2)
    return math.sqrt(DIVIDER_PATH_STAGES * stage), capacitance, current


def pulse_fractions(path, reference_hz=REFERENCE_HZ):
    """on_fractions from the last up and down pulses of a lock run's pulses.txt (time, up, time, dn)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.BenchError(f"{path}: no pulses: {error}") from error
    if data.shape[1] < 4 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise spice.BenchError(f"{path}: garbled pulses")
    time = data[:, 0]
    edges = {}
    for label, column in (("up", 1), ("down", 3)):
        value = data[:, column]
        half = value.max() / 2
        above = value > half
        rises = np.nonzero(~above[:-1] & above[1:])[0]
        falls = np.nonzero(above[:-1] & ~above[1:])[0]
        if len(rises) == 0:
            raise spice.BenchError(f"{path}: no {label} pulse")
        cross = lambda index: time[index] + (half - value[index]) * (time[index + 1] - time[index]) / (
            value[index + 1] - value[index])
        later = falls[falls > rises[-1]]
        if len(later) == 0:
            raise spice.BenchError(f"{path}: the last {label} pulse does not end")
        edges[f"{label}_rise"], edges[f"{label}_fall"] = cross(rises[-1]), cross(later[0])
    return on_fractions(edges, reference_hz)


def loop_sources(folder, corner, code, control, offsets_hz=GRID_HZ, prefix="jitter", fractions=None):
    """Runs the detector, pump and divider decks; returns the lock-state figures they give.

    fractions: the steering states' shares of the period at lock, where the bench already has a
    lock run; otherwise the pulse deck gives them."""
    if fractions is None:
        pulse = spice.run(PULSE_DECK, spice.subfolder(folder, f"{prefix}_pulse"),
                          {**bits(code, "i"), "cring": ring_input.parameter(folder)})
        fractions = on_fractions(pulse)
    pump_folder = spice.subfolder(folder, f"{prefix}_pump")
    pump = spice.run(PUMP_DECK, pump_folder, {**bits(code, "i"), "control": f"{control:.6g}"})
    spice.need(pump, "dump", *(f"current_{state}" for state in PUMP_STATES))
    up, down = pump["current_up"], -pump["current_down"]
    if up <= 0 or down <= 0:
        raise spice.BenchError(f"pump at code {code}: up {up} A, down {down} A at {control:.3f} V")
    divider = spice.run(DIVIDER_DECK, spice.subfolder(folder, f"{prefix}_divider"))
    edge, capacitance, edge_current = divider_edge_jitter(divider, corner["vdd"])
    detector_folder = spice.subfolder(folder, f"{prefix}_detector")
    # one run a stage: each analysis redoes the operating point, whose gmin stepping grows with the
    # deck, so twenty small runs take a tenth of one with every stage
    detector = {}
    for index, stage in enumerate(DETECTOR_STAGES):
        (detector_folder / DETECTOR_FILE).write_text(detector_stages_text([stage], index))
        detector.update(spice.run(DETECTOR_DECK, detector_folder, {**bits(code, "i"), "control": f"{control:.6g}"},
                                  name=f"jitter_detector_{stage[0]}.sp"))
    mismatch = (up - down) / ((up + down) / 2)
    detector_edge, detector_stages = detector_edge_jitter(detector, corner["vdd"], mismatch)
    return {
        "fractions": fractions,
        "current_density": pump_current_density(pump_folder, fractions, offsets_hz),
        "pump_up_a": up,
        "pump_down_a": down,
        "divider_edge_s": edge,
        "divider_capacitance_f": capacitance,
        "divider_current_a": edge_current,
        "detector_edge_s": detector_edge,
        "detector_stages_s": detector_stages,
    }


def ring_spectra(folder, corner, band, control, offsets_hz):
    try:
        from lomswallowpll import ring_noise
    except ImportError as error:
        raise spice.BenchError("the ring's phase noise (lomswallowpll.ring_noise) is not in this tree") from error
    # the ring's decks write into their folder, so they get one of their own
    spectra = ring_noise.ring_phase_noise(spice.subfolder(folder, "jitter_ring"), corner, band, control, offsets_hz,
                                          kicks=RING_KICKS, check_linearity=False)
    for name in RING_SOURCES:
        if name not in spectra:
            raise spice.BenchError(f"ring phase noise has no {name} source")
        level = np.asarray(spectra[name], dtype=float)
        if level.shape != np.shape(offsets_hz) or not np.all(np.isfinite(level)):
            raise spice.BenchError(f"ring phase noise, {name}: not finite on every offset")
    ring = {name: np.asarray(spectra[name], dtype=float) for name in RING_SOURCES}
    return ring, float(spectra.get("oscillation_hz", float("nan"))), len(spectra.get("rerun_points", []))


def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def estimate(folder, corner, blocks, band, code, control, fractions=None):
    """Jitter at N = 24 by source at the corner: (figures, spectra); spectra also go to a CSV.

    fractions: the steering states' shares at lock from the bench's own lock run, if it has one."""
    folder = Path(folder)
    offsets = GRID_HZ
    loop = blocks.loop(DIVISOR, band, code, control)
    started = _children_cpu_s()
    sources = loop_sources(folder, corner, code, control, offsets, fractions=fractions)
    loop_cpu = _children_cpu_s() - started
    temperature = corner["temp"] + 273.15
    inputs = {
        "pump": pump_input_density(loop, sources["current_density"]),
        "resistor": resistor_input_density(loop, offsets, temperature),
        "detector": edge_input_density(offsets, sources["detector_edge_s"], blocks.reference_hz),
        "divider": edge_input_density(offsets, sources["divider_edge_s"], blocks.reference_hz),
        "reference": reference_input_density(offsets),
    }
    started = _children_cpu_s()
    ring, oscillation, rerun = ring_spectra(folder, corner, band, control, offsets)
    ring_cpu = _children_cpu_s() - started
    spectra = combine(loop, offsets, inputs, ring)
    spectra = {name: spectra[name] for name in (*SOURCES, "total")}
    figures = jitter_figures(offsets, spectra, DIVISOR * blocks.reference_hz)
    figures["detector_overlap_ps"] = 1e12 * sources["fractions"]["both"] / blocks.reference_hz
    figures["divider_edge_fs"] = 1e15 * sources["divider_edge_s"]
    figures["detector_edge_fs"] = 1e15 * sources["detector_edge_s"]
    with (folder / DETECTOR_STAGES_FILE).open("w") as handle:
        handle.write("stage,path,jitter_fs\n")
        for name, path, *_ in DETECTOR_STAGES:
            handle.write(f"{name},{path},{1e15 * sources['detector_stages_s'][name]:.4f}\n")
    figures["ring_free_ghz"] = oscillation / 1e9
    figures["jitter_loop_cpu_s"] = loop_cpu
    figures["jitter_ring_cpu_s"] = ring_cpu
    figures["jitter_ring_rerun_points"] = rerun
    write_spectra(folder / SPECTRA_FILE, offsets, spectra)
    return figures, {"offset_hz": offsets, **spectra}


# STANDALONE BENCH
# lock band and ring gain from the ring with the divider and buffer on it, pump current from the
# noise deck's operating point, filter from its nominal values at the corner

KV_STEP = 0.03  # V each side of the lock point


def lock_ring(folder, corner):
    """Band, control voltage and a two-point ring table at N = 24."""
    middle = corner["vdd"] / 2
    target = CARRIER_HZ
    # the pump bench's ring deck, with its run lengths
    fast = pump.ring_frequency(folder, "ring_band0", 0, middle, pump.ANCHOR_STOPS[0])
    slow = pump.ring_frequency(folder, "ring_band63", 63, middle, pump.ANCHOR_STOPS[1])
    if not slow < target < fast:
        raise spice.BenchError(f"{target / 1e9:.2f} GHz is outside bands 0 to 63 at vmid "
                               f"({slow / 1e9:.2f} to {fast / 1e9:.2f} GHz)")
    # the bank is close to linear in capacitance, so 1/f is close to linear in the code
    share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
    band = int(min(63, max(0, round(63 * share))))
    controls = np.array([middle - KV_STEP, middle + KV_STEP])
    stop = pump.RING_START + pump.RING_PERIODS / target
    low = pump.ring_frequency(folder, f"ring_band{band}_low", band, controls[0], stop)
    high = pump.ring_frequency(folder, f"ring_band{band}_high", band, controls[1], stop)
    gain = (high - low) / (2 * KV_STEP)
    if gain <= 0:
        raise spice.BenchError(f"ring gain not positive at band {band}")
    control = controls[0] + (target - low) / gain
    if abs(control - middle) > 0.15:
        raise spice.BenchError(f"band {band} meets {target / 1e9:.2f} GHz at {control:.3f} V, far from vmid")
    table = model.RingTable(controls=controls, frequencies={band: [low, high]})
    return band, control, table, gain


def bench():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    band, control, table, gain = lock_ring(folder, corner)
    code = PUMP_CODES[DIVISOR]
    # pump current at the lock voltage from the pump deck's operating point; the deck reruns
    # inside estimate, which costs 4 CPU-s
    pump = spice.run(PUMP_DECK, spice.subfolder(folder, "current"), {**bits(code, "i"), "control": f"{control:.6g}"})
    up, down = spice.need(pump, "current_up", "current_down")
    blocks = model.Blocks(
        ring=table,
        pump_up_a={code: up},
        pump_down_a={code: -down},
        resistor_ohm=RESISTOR_OHM * corner["rscale"],
        c1_farad=C1_FARAD * corner["cscale"],
        c2_farad=C2_FARAD * corner["cscale"] + ring_input.at_corner(folder) + WIRE_FARAD,
        vmid=corner["vdd"] / 2,
        vdd=corner["vdd"],
    )
    figures, _ = estimate(folder, corner, blocks, band, code, control)
    loop = blocks.loop(DIVISOR, band, code, control)
    spice.figure("band_n24", band)
    spice.figure("control_v", control)
    spice.figure("kv_ghz_per_v", gain / 1e9)
    spice.figure("icp_ua", 1e6 * loop.pump_a)
    spice.figure("bandwidth_mhz", model.bandwidth_hz(loop) / 1e6)
    spice.figure("phase_margin_deg", model.phase_margin_deg(loop))
    for name, value in figures.items():
        spice.figure(name, value)


# PLOT


def plot(table, image, title):
    """Output phase noise by source and in total, from a spectrum CSV, to a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets, columns = read_spectra(table)
    if "total" not in columns:
        raise JitterError(f"{table}: no total column")
    figure, axes = pyplot.subplots(figsize=(6, 4.5), dpi=100)
    for name, level in columns.items():
        if name == "total":
            continue
        jitter = 1e12 * rms_jitter_s(offsets, level)
        axes.semilogx(offsets, level, linewidth=1, label=f"{name} ({jitter:.2f} ps)")
    jitter = 1e12 * rms_jitter_s(offsets, columns["total"])
    axes.semilogx(offsets, columns["total"], color="black", linewidth=2, label=f"total ({jitter:.2f} ps)")
    axes.axvspan(BAND_HZ[0], BAND_HZ[1], color="0.93", zorder=0)
    axes.set_xlabel("offset from 6 GHz (Hz)")
    axes.set_ylabel("L(f), estimated (dBc/Hz)")
    axes.set_title("\n".join(textwrap.wrap(title, 70)), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "estimate from simulated sensitivities and device noise; rms over 10 kHz to 100 MHz",
                fontsize=6, ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomswallowpll.jitter")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the jitter estimate at the corner signoff gives")
    drawing = commands.add_parser("plot", help="draw phase noise by source from a spectrum CSV")
    drawing.add_argument("table")
    drawing.add_argument("image")
    drawing.add_argument("--title", required=True)
    integrating = commands.add_parser("integrate", help="rms jitter of each column of spectrum CSVs")
    integrating.add_argument("tables", nargs="+")
    integrating.add_argument("--column", default="total")
    arguments = parser.parse_args(argv)

    if arguments.command == "bench":
        spice.main_guard(bench)
        return 0
    try:
        if arguments.command == "plot":
            plot(arguments.table, arguments.image, arguments.title)
        else:
            for table in arguments.tables:
                print(f"{table}: {1e12 * file_jitter_s(table, arguments.column):.4g} ps")
            if len(arguments.tables) > 1:
                name, value = worst_file(arguments.tables, arguments.column)
                print(f"worst: {name}: {1e12 * value:.4g} ps")
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
