import math
import re
import resource
from pathlib import Path

import numpy

from lomswallowpll import spice

ISF_DECK = "benches/ring_isf.sp"
NOISE_DECK = "benches/ring_cycle_noise.sp"

RING_NODES = ("ring1", "ring2", "ring3")
SUPPLY_NETS = {"vdd", "vss", "0"}
DIGITAL_PORTS = re.compile(r"^(band\d|preset|pd|pd_b)$")

# KICKS
# 0.2 fC is about 2% of the node's charge swing; the doubled kick checks that this is linear
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12  # triangle base
KICKS_FIRST = 32  # on ring1, spread evenly over the cycle
KICKS_OTHER = 6  # on ring2 and on ring3, for the symmetry check
KICK_SPACING = 3  # whole periods between kicks, plus a fraction that walks the phase
GOLDEN = (math.sqrt(5) - 1) / 2
SETTLE_PERIODS = 1.2  # crossings this soon after a kick are not used
START_PERIODS = 12  # start-up before the first kick
MAX_STEP = 2.5e-12

# FROZEN CYCLE
FROZEN_POINTS = 16
FREQUENCY_EVERY = 4  # frozen points between bias path readings
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_PER_DECADE = 3
CAPACITANCE_FREQUENCY = 1e9
POINT_MARK = "frozen point"

# STARVE STEP
STEP_VOLTS = 0.005
STEP_WINDOW = 6  # periods in each window of the starve step run
STEP_SETTLE = 1.5
FREE_STOP = 3e-9


# NETLIST

def subcircuits(text):
    """Port list and device lines of every subcircuit in a netlist."""
    cells = {}
    name = None
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = {"ports": ports, "devices": []}
        elif key == ".ends":
            name = None
        elif name and words[0][0] in "NnRrCcXx":
            cells[name]["devices"].append(words)
    return cells


def flatten(cells, name):
    """Device lines of a subcircuit with every instance of a known subcircuit expanded in place.

    A device inside an instance takes the instance path in its name (xstage1.N1) and on its inner
    nets (xstage1.header), as ngspice names them; port nets take the net of the level above."""
    devices = []
    for words in cells[name]["devices"]:
        child = [word for word in words[1:] if "=" not in word][-1] if device_kind(words) == "X" else None
        if child not in cells:
            devices.append(words)
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if len(nets) != len(cells[child]["ports"]):
            raise spice.BenchError(f"{words[0]}: {len(nets)} nets for the {len(cells[child]['ports'])} ports of {child}")
        ports = dict(zip(cells[child]["ports"], nets))
        for inner in flatten(cells, child):
            # name and nets: four on a transistor, two on R and C, all but the cell on an instance
            count = {"N": 5, "R": 3, "C": 3}.get(device_kind(inner), len([word for word in inner if "=" not in word]) - 1)
            renamed = [f"{words[0]}.{inner[0]}"]
            for word in inner[1:count]:
                renamed.append(ports.get(word, word if word in SUPPLY_NETS else f"{words[0]}.{word}"))
            devices.append(renamed + inner[count:])
    return devices


def device_kind(words):
    """N, R, C or X from the device's own name, after any instance path."""
    return words[0].split(".")[-1][0].upper()


def device_nets(words):
    kind = device_kind(words)
    if kind == "N":
        return {"d": words[1], "g": words[2], "s": words[3], "b": words[4]}
    if kind in "RC":
        return {"d": words[1], "s": words[2]}
    nets = [word for word in words[1:] if "=" not in word][:-1]
    return {f"p{index}": net for index, net in enumerate(nets)}


def classify(cells, vco="pll_vco", bias="pll_bias"):
    """Ring devices, bias-path devices and the starve gate nets of the ring.

    Ring devices are those reached from the ring nodes through drains, sources and capacitors
    (inverters, headers, footers, bank switches). The starve gates are the other analog gates of
    those devices; the bias path is every device reached from them through drains, sources and
    resistors, plus every device of the bias cell. Capacitors make no noise and are in neither.
    """
    if vco not in cells or bias not in cells:
        raise spice.BenchError(f"netlist lacks {vco} or {bias}")
    devices = flatten(cells, vco)
    missing = [node for node in RING_NODES if not any(node in device_nets(words).values() for words in devices)]
    if missing:
        raise spice.BenchError(f"{vco} has no ring node {', '.join(missing)}")

    def closure(start, through_capacitors, through_gates, exclude=()):
        nodes = set(start)
        members = set()
        grown = True
        while grown:
            grown = False
            for words in devices:
                kind = device_kind(words)
                if kind == "X" or (kind == "C" and not through_capacitors) or words[0] in exclude:
                    continue
                nets = device_nets(words)
                channel = {nets["d"], nets["s"]}
                if channel & nodes and words[0] not in members:
                    members.add(words[0])
                    grown = True
                    nodes |= channel - SUPPLY_NETS
                    gate = nets.get("g")
                    if through_gates and gate and gate not in SUPPLY_NETS and not DIGITAL_PORTS.match(gate):
                        nodes.add(gate)
        return {name for name in members if device_kind([name]) != "C"}, nodes

    ring, ring_nodes = closure(RING_NODES, True, False)
    gates = set()
    for words in devices:
        if words[0] in ring and device_kind(words) == "N":
            gate = device_nets(words)["g"]
            if gate not in ring_nodes and gate not in SUPPLY_NETS and not DIGITAL_PORTS.match(gate):
                gates.add(gate)
    if not gates:
        raise spice.BenchError(f"{vco}: no starve gate found on the ring's headers and footers")
    # through gates as well, so that a filtered copy of the bias and its source are reached
    starve, _ = closure(gates, False, True, exclude=ring)
    return {
        "ring": {f"xvco.{name}".lower() for name in ring},
        "bias": {f"xvco.{name}".lower() for name in starve}
        | {f"xbias.{words[0]}".lower() for words in flatten(cells, bias) if device_kind(words) in "NR"},
        "gates": sorted(gates),
    }


def instances(cells, band, gates):
    """Instance lines of the bias and the ring, band bits on the tie nets, and starve gate probes.

    Every other port goes on the net of its own name; preset and pd ports are tied low, the bias
    filter's normal state with the blocks powered. The probes are voltage-controlled sources that
    load nothing.
    """
    bits = band_bits(band)
    lines = []
    for cell, name in (("pll_bias", "xbias"), ("pll_vco", "xvco")):
        nets = []
        for port in cells[cell]["ports"]:
            if port in ("preset", "pd"):
                nets.append("low")
            elif re.fullmatch(r"band[0-5]", port):
                nets.append("high" if bits[f"b{port[-1]}"] else "low")
            else:
                nets.append(port)
        lines.append(f"{name} {' '.join(nets)} {cell}")
    if not 1 <= len(gates) <= 2:
        raise spice.BenchError(f"expected one or two starve gates, found {gates}")
    for index in range(2):
        source = f"xvco.{gates[index]}" if index < len(gates) else "0"
        lines.append(f"Eprobe{index + 1} gate_probe{index + 1} 0 {source} 0 1")
    return "\n".join(lines) + "\n"


def band_bits(band):
    if not 0 <= band <= 63:
        raise spice.BenchError(f"band {band} outside 0 to 63")
    return {f"b{bit}": (band >> bit) & 1 for bit in range(6)}


# WAVEFORMS

def read_columns(path, columns):
    """Numbers from a wrdata file, one row a line, checked for shape."""
    path = Path(path)
    if not path.exists():
        raise spice.BenchError(f"waveform missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise spice.BenchError(f"{path.name} line {number}: not numbers") from error
        if len(row) != columns:
            raise spice.BenchError(f"{path.name} line {number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 4:
        raise spice.BenchError(f"{path.name}: too few rows ({len(rows)})")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise spice.BenchError(f"{path.name}: time does not increase")
    return data


def crossings(time_s, values, level, rising=True):
    """Times where values cross level, cubic through the four points around each crossing."""
    time_s = numpy.asarray(time_s, dtype=float)
    shifted = numpy.asarray(values, dtype=float) - level
    if rising:
        index = numpy.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = numpy.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    found = []
    for k in index:
        first = max(0, min(k - 1, len(time_s) - 4))
        t = time_s[first:first + 4]
        v = shifted[first:first + 4]
        # root of the cubic in the bracketing interval, from linear start and Newton steps
        estimate = time_s[k] - shifted[k] * (time_s[k + 1] - time_s[k]) / (shifted[k + 1] - shifted[k])
        scale = t[-1] - t[0]
        curve = numpy.polyfit((t - t[0]) / scale, v, 3)
        slope = numpy.polyder(curve)
        x = (estimate - t[0]) / scale
        for _ in range(8):
            derivative = numpy.polyval(slope, x)
            if derivative == 0:
                break
            x -= numpy.polyval(curve, x) / derivative
        root = t[0] + x * scale
        if not time_s[k] - 1e-15 <= root <= time_s[k + 1] + 1e-15:
            root = estimate
        found.append(root)
    return numpy.array(found)


# IMPULSE SENSITIVITY

def kick_schedule(period, first=KICKS_FIRST, other=KICKS_OTHER, spacing=KICK_SPACING, start=START_PERIODS):
    """(time, node index, charge scale) of every kick, and the stop time.

    Each kick lands spacing plus the golden fraction of a period after the one before, so the
    kicks on a node spread evenly over its cycle even when the period is slightly off.
    """
    schedule = []
    moment = start * period
    for node, count in ((0, first), (1, other), (2, other)):
        for _ in range(count):
            moment += (spacing + GOLDEN) * period
            schedule.append((moment, node, 1))
    stop = moment + (spacing + 1) * period
    return schedule, stop


def linearity_schedule(period, reference, phase, advance, spacing=KICK_SPACING, start=START_PERIODS):
    """A kick on ring1 at phase (rad) of the cycle that starts at the rising crossing reference,
    then one at twice the charge at the same phase spacing periods later, and the stop time.

    The first kick moves the phase by advance (rad), so the second comes that much earlier.
    """
    cycles = math.ceil((start * period - reference) / period)
    first = reference + (cycles + phase / (2 * math.pi)) * period
    second = first + spacing * period - advance / (2 * math.pi) * period
    return [(first, 0, 1), (second, 0, 2)], second + (spacing + 1) * period


def kick_sources(schedule, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL current sources, one for each ring node, with triangles of the given charge."""
    peak = 2 * charge / width
    lines = []
    for node, name in enumerate(RING_NODES):
        points = ["0 0"]
        for moment, target, scale in schedule:
            if target != node:
                continue
            points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak * scale:.6e}",
                       f"{moment + width / 2:.6e} 0"]
        lines.append(f"Ikick{node + 1} 0 xvco.{name} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def step_schedule(period, gates, window=STEP_WINDOW, start=START_PERIODS):
    """Windows of the starve step run: (start, stop, gate index, sign), one up and one down a gate."""
    windows = []
    moment = start * period
    for index in range(len(gates)):
        for sign in (1, -1):
            windows.append((moment, moment + window * period, index, sign))
            moment += window * period
    return windows, moment


def step_sources(windows, gates, levels, step=STEP_VOLTS, edge=5e-12):
    """PWL sources that hold each starve gate at its level and step it in its own windows."""
    lines = []
    for index, gate in enumerate(gates):
        points = [f"0 {levels[index]:.6f}"]
        for first, last, target, sign in windows:
            if target != index:
                continue
            value = levels[index] + sign * step
            points += [f"{first:.6e} {levels[index]:.6f}", f"{first + edge:.6e} {value:.6f}",
                       f"{last:.6e} {value:.6f}", f"{last + edge:.6e} {levels[index]:.6f}"]
        lines.append(f"Vstep{index + 1} xvco.{gate} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def phase_steps(streams, schedule, period, settle=SETTLE_PERIODS):
    """Phase step (rad, positive for an advance) at each kick, from the crossings around it.

    streams: arrays of crossing times, each one edge of one node. For each kick the settled crossings
    between the kick before and the kick after are fitted with one period, one offset for each
    stream and one step at the kick; a slow drift of the period is taken out by a quadratic term.
    """
    moments = [moment for moment, _, _ in schedule]
    bounds = [moments[0] - (KICK_SPACING + 1) * period] + moments + [moments[-1] + (KICK_SPACING + 1) * period]
    steps = []
    for index, moment in enumerate(moments):
        before_start = bounds[index] + settle * period
        after_start = moment + settle * period
        after_stop = bounds[index + 2]
        rows, times = [], []
        for number, stream in enumerate(streams):
            stream = numpy.asarray(stream)
            before = stream[(stream > before_start) & (stream < moment - 0.05 * period)]
            after = stream[(stream > after_start) & (stream < after_stop - 0.05 * period)]
            if len(before) == 0 or len(after) == 0:
                continue
            base = before[0]
            for value, flag in [(t, 0) for t in before] + [(t, 1) for t in after]:
                cycle = round((value - base) / period)
                row = [0.0] * len(streams)
                row[number] = 1.0
                relative = (value - moment) / period
                rows.append(row + [cycle, relative * relative, flag])
                times.append(value - moment)
        if len(rows) < len(streams) + 4:
            raise spice.BenchError(f"kick at {moment * 1e9:.3f} ns: too few settled crossings ({len(rows)})")
        matrix = numpy.array(rows)
        used = numpy.any(matrix[:, :len(streams)] != 0, axis=0)
        matrix = numpy.hstack([matrix[:, :len(streams)][:, used], matrix[:, len(streams):]])
        if not matrix[:, -1].any() or matrix[:, -1].all():
            raise spice.BenchError(f"kick at {moment * 1e9:.3f} ns: crossings on one side only")
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.array(times), rcond=None)
        if rank < matrix.shape[1]:
            raise spice.BenchError(f"kick at {moment * 1e9:.3f} ns: crossing fit is degenerate")
        fitted_period = solution[-3]
        steps.append(-2 * math.pi * solution[-1] / fitted_period)
    return numpy.array(steps)


def kick_phases(rising, schedule, period):
    """Phase of each kick in the cycle of its own node (rad), from that node's last rising crossing."""
    phases = []
    for moment, node, _ in schedule:
        edges = numpy.asarray(rising[node])
        earlier = edges[edges <= moment]
        if len(earlier) == 0:
            raise spice.BenchError(f"no rising crossing of {RING_NODES[node]} before the kick at {moment * 1e9:.3f} ns")
        # the period just before the kick, so that a drift in frequency does not move the phase
        local = numpy.diff(earlier[-3:]).mean() if len(earlier) >= 3 else period
        phases.append(2 * math.pi * ((moment - earlier[-1]) / local % 1.0))
    return numpy.array(phases)


def periodic_curve(phases, values):
    """A function of phase through samples, linear between them and wrapped around the cycle."""
    phases = numpy.asarray(phases, dtype=float) % (2 * math.pi)
    values = numpy.asarray(values, dtype=float)
    if len(phases) < 4:
        raise spice.BenchError("too few samples for a curve over the cycle")
    order = numpy.argsort(phases)
    x = phases[order]
    y = values[order]
    x = numpy.concatenate([x[-1:] - 2 * math.pi, x, x[:1] + 2 * math.pi])
    y = numpy.concatenate([y[-1:], y, y[:1]])

    def curve(point):
        return numpy.interp(numpy.asarray(point, dtype=float) % (2 * math.pi), x, y)

    return curve


def cycle_mean(curve, points=720):
    grid = numpy.arange(points) * 2 * math.pi / points
    return float(numpy.mean(curve(grid)))


def isf_figures(phases, sensitivity, charge_max):
    """Gamma's rms and dc values from phase steps per coulomb (rad/C) at their phases."""
    curve = periodic_curve(phases, numpy.asarray(sensitivity) * charge_max)
    grid = numpy.arange(720) * 2 * math.pi / 720
    values = curve(grid)
    return float(numpy.sqrt(numpy.mean(values ** 2))), float(numpy.mean(values))


# PHASE NOISE RELATIONS
# L(f) here is the single-sideband phase noise, L = S_phi / 2, with S_phi the one-sided phase PSD
# in rad^2/Hz; it is never the double-sided S_phi that some texts call L

def white_phase_noise(gamma_rms, current_psd, charge_max, offset_hz):
    """L(f) (linear, 1/Hz) of a white current source: Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2)."""
    offset = numpy.asarray(offset_hz, dtype=float)
    return gamma_rms ** 2 * current_psd / (2 * charge_max ** 2 * (2 * math.pi * offset) ** 2)


def flicker_phase_noise(gamma_dc, flicker_psd, charge_max, offset_hz):
    """L(f) (linear, 1/Hz) of a low-frequency current PSD up-converted through Gamma_dc.

    Hajimiri's c0^2 / 8 with c0 = 2 Gamma_dc gives Gamma_dc^2 S_i(f) / (2 q_max^2 (2 pi f)^2).
    """
    offset = numpy.asarray(offset_hz, dtype=float)
    return gamma_dc ** 2 * numpy.asarray(flicker_psd) / (2 * charge_max ** 2 * (2 * math.pi * offset) ** 2)


def frequency_noise_to_phase_noise(frequency_psd, offset_hz):
    """L(f) (linear, 1/Hz) from a one-sided frequency PSD S_f (Hz^2/Hz): L = S_f / (2 f^2)."""
    offset = numpy.asarray(offset_hz, dtype=float)
    return numpy.asarray(frequency_psd) / (2 * offset ** 2)


def decibels(value):
    value = numpy.asarray(value, dtype=float)
    if numpy.any(value <= 0) or not numpy.all(numpy.isfinite(value)):
        raise spice.BenchError("phase noise not positive and finite")
    return 10 * numpy.log10(value)


def rms_jitter(phase_noise_dbc, offset_hz, frequency_hz):
    """RMS jitter (s) of a phase noise curve over its grid: sqrt(2 integral L df) / (2 pi f0)."""
    linear = 10 ** (numpy.asarray(phase_noise_dbc) / 10)
    offset = numpy.asarray(offset_hz, dtype=float)
    area = numpy.sum(0.5 * (linear[1:] + linear[:-1]) * numpy.diff(offset))
    return math.sqrt(2 * area) / (2 * math.pi * frequency_hz)


# NOISE READOUT

def read_raw(path):
    """Plots of an ASCII raw file: list of (name, {vector: array})."""
    path = Path(path)
    if not path.exists():
        raise spice.BenchError(f"noise results missing: {path}")
    lines = path.read_text().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise spice.BenchError(f"{path.name}: raw header unreadable") from error
        complex_data = "complex" in header.get("Flags", "")
        names = []
        for offset in range(count):
            words = lines[index + 1 + offset].split()
            if len(words) < 3:
                raise spice.BenchError(f"{path.name}: variable line garbled")
            names.append(words[1])
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise spice.BenchError(f"{path.name}: no values after the variables")
        index += 1
        numbers = []
        while len(numbers) < count * points and index < len(lines):
            words = lines[index].split()
            index += 1
            if not words:
                continue
            if len(numbers) % count == 0:
                words = words[1:]  # point number
            for word in words:
                try:
                    if complex_data:
                        real, _, imaginary = word.partition(",")
                        numbers.append(complex(float(real), float(imaginary)))
                    else:
                        numbers.append(float(word))
                except ValueError as error:
                    raise spice.BenchError(f"{path.name}: value {word} is not a number") from error
        if len(numbers) != count * points:
            raise spice.BenchError(f"{path.name}: {len(numbers)} values, expected {count * points}")
        table = numpy.array(numbers).reshape(points, count)
        vectors = {}
        for number, name in enumerate(names):
            # a name that repeats is a second component of the same kind; keep the sum of powers
            column = table[:, number]
            if name in vectors and not complex_data:
                vectors[name] = numpy.sqrt(vectors[name] ** 2 + column ** 2)
            else:
                vectors[name] = column
        plots.append((header.get("Plotname", ""), vectors))
    if not plots:
        raise spice.BenchError(f"{path.name}: no plot")
    return plots


def device_spectra(vectors, names, members):
    """Total and flicker PSD (output units^2/Hz) of every device in members, from a noise1 plot."""
    if "frequency" not in vectors:
        raise spice.BenchError("noise plot without frequency")
    found = {}
    for member in sorted(members):
        stem = names[member]
        if f"onoise_{stem}" not in vectors:
            raise spice.BenchError(f"no noise vector for {member}")
        total = numpy.real(vectors[f"onoise_{stem}"]) ** 2
        flicker = numpy.real(vectors.get(f"onoise_{stem}_1overf", numpy.zeros(len(total)))) ** 2
        if numpy.any(flicker > total * (1 + 1e-9)):
            raise spice.BenchError(f"{member}: flicker above total noise")
        found[member] = (total, flicker)
    return numpy.real(vectors["frequency"]), found


def points_control(voltages, current_names, frequency_names, every=FREQUENCY_EVERY,
                   capacitance_frequency=CAPACITANCE_FREQUENCY, first=0, skip_newton=False):
    """Control block of the noise deck: at each frozen point the noise into ring1, and at every
    few points the bias path's frequency noise and ring1's capacitance by .ac.

    Each analysis repeats the operating point with gmin stepping (about 0.5 CPU-s), so the bias
    path, which hardly moves with the ring's phase, is read at fewer points. first: the first
    point to run, for a rerun after a failed point; skip_newton: start each operating point with
    gmin stepping instead of a direct Newton step. Each point first echoes its marker line.
    """
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"

    def vectors(names):
        # resistors have no flicker vector, and writing a missing vector stops the run
        return " ".join(sorted(f"onoise_{name}" + (f" onoise_{name}_1overf" if name.startswith("n.") else "")
                               for name in names))

    lines = [".control", "set filetype=ascii"]
    if skip_newton:
        lines.append("option noopiter")
    noise_plot = 0
    for index, (ring1, ring2, ring3) in enumerate(voltages):
        if index < first:
            continue
        lines += [f'echo "{POINT_MARK} {index}"', f"alter vhold1 dc = {ring1:.6f}", f"alter vhold2 dc = {ring2:.6f}",
                  f"alter vhold3 dc = {ring3:.6f}"]
        outputs = [("v(sense)", "current", current_names)]
        if index % every == 0:
            lines += [f"ac lin 1 {capacitance_frequency:g} {capacitance_frequency:g}",
                      f"let capacitance = -imag(i(vhold1)) / (2 * pi * {capacitance_frequency:g})",
                      f'echo "result capacitance_{index} = $&capacitance"']
            outputs.append(("v(fdev)", "frequency", frequency_names))
        for output, name, names in outputs:
            noise_plot += 2
            lines += [f"noise {output} vhold1 {sweep} 1", f"setplot noise{noise_plot - 1}",
                      f"write {name}_{index}.raw frequency {vectors(names)}"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def failed_point(log):
    """First frozen point of a noise deck's log whose operating point failed, or None."""
    marks = list(re.finditer(rf"^{POINT_MARK} (\d+)\s*$", log, re.MULTILINE))
    for mark, following in zip(marks, marks[1:] + [None]):
        # ngspice writes the failure and its node dump to stdout, which the log holds first
        if "operating point failed" in log[mark.end():following.start() if following else len(log)]:
            return int(mark.group(1))
    return None


def point_results(log, before):
    """The 'result' lines of a noise deck's log that come before the marker of point before."""
    mark = re.search(rf"^{POINT_MARK} {before}\s*$", log, re.MULTILINE)
    return spice.results(log[:mark.start() if mark else len(log)], NOISE_DECK)


def frozen_noise(folder, control, voltages, current_names, frequency_names):
    """Noise deck over the frozen points: its results and the points that were run again.

    At every point the direct Newton step overflows to nan and gmin stepping then finds the
    operating point; at ss and -40 C gmin stepping fails at about 3% of the cycle's points on
    either start, and source stepping does not always rescue them. A point that fails is run
    again with the points after it, with the other start (gmin stepping at once, or the direct
    Newton step first); a point that fails both ways stops the bench. Each run keeps its own deck
    and log.
    """
    folder = Path(folder)
    results = {}
    failures = set()
    first, skip_newton = 0, False
    while True:
        name = Path(NOISE_DECK).name if first == 0 else f"{Path(NOISE_DECK).stem}_from_{first}.sp"
        (folder / "ring_points.spice").write_text(
            points_control(voltages, current_names, frequency_names, first=first, skip_newton=skip_newton))
        log_path = (folder / name).with_suffix(".log")
        log_path.unlink(missing_ok=True)
        try:
            found = spice.run(NOISE_DECK, folder, {"control": control}, name=name)
            error = None
        except spice.BenchError as caught:
            found, error = {}, caught
        log = log_path.read_text() if log_path.exists() else ""
        failed = failed_point(log)
        if error and failed is None:
            raise error
        # KLU gives wrong .noise results, so a run that used it is refused
        if "KLU" in log or "SPARSE" not in log:
            raise spice.BenchError(f"{name}: the noise deck did not run on the sparse solver")
        if failed is None:
            results.update(found)
            return results, sorted({point for point, _ in failures})
        if (failed, not skip_newton) in failures:
            raise spice.BenchError(f"{name}: frozen point {failed} has no operating point with either start")
        failures.add((failed, skip_newton))
        # points before the failed one ran as in a clean run, so their raw files stay
        results.update(point_results(log, failed))
        first, skip_newton = failed, not skip_newton


def frequency_output(gates, gains):
    """Two controlled sources in series: fdev = sum of gain x starve gate voltage, in Hz."""
    lines = []
    nets = ["fdev"] + [f"fdev_{index + 1}" for index in range(len(gates) - 1)] + ["0"]
    for index, gate in enumerate(gates):
        lines.append(f"Efrequency{index + 1} {nets[index]} {nets[index + 1]} xvco.{gate} 0 {gains[index]:.6e}")
    return "\n".join(lines) + "\n"


def spectrum_at(frequency, density, points):
    """Log-log interpolation of a PSD, which must cover the points."""
    frequency = numpy.asarray(frequency, dtype=float)
    points = numpy.asarray(points, dtype=float)
    if points.min() < frequency.min() or points.max() > frequency.max():
        raise spice.BenchError("offset outside the .noise sweep")
    density = numpy.maximum(numpy.asarray(density, dtype=float), 1e-300)
    return numpy.exp(numpy.interp(numpy.log(points), numpy.log(frequency), numpy.log(density)))


def ring_noise_sum(sensitivity, spectra, oscillation_hz, offsets):
    """Phase PSD (rad^2/Hz) from the noise into one node, summed over its devices.

    sensitivity: phase step per coulomb at each frozen point (rad/C). spectra: for each frozen
    point, (frequency, {device: (total PSD, flicker PSD)}) in A^2/Hz. Each device is its own source:
    its white part, taken at the oscillation frequency, weighs with the mean of sensitivity squared
    over the cycle; its flicker part at the offset weighs with the square of the cycle mean of
    sensitivity times the noise amplitude, Hajimiri's cyclostationary Gamma_eff.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    devices = sorted(spectra[0][1])
    white = 0.0
    flicker = numpy.zeros_like(offsets)
    white_current = []
    for device in devices:
        white_points = []
        flicker_points = []
        for frequency, found in spectra:
            total, one_over_f = found[device]
            white_points.append(float(spectrum_at(frequency, numpy.maximum(total - one_over_f, 0), [oscillation_hz])[0]))
            flicker_points.append(spectrum_at(frequency, one_over_f, offsets))
        white_points = numpy.array(white_points)
        flicker_points = numpy.array(flicker_points)
        white += float(numpy.mean(sensitivity ** 2 * white_points))
        flicker += numpy.mean(sensitivity[:, None] * numpy.sqrt(flicker_points), axis=0) ** 2
        white_current.append(white_points)
    phase = (white + flicker) / (2 * math.pi * offsets) ** 2
    return phase, numpy.sum(white_current, axis=0)


# RUNS

def _cpu():
    # CPU of every finished child process, so runs that a caller makes at the same time count too
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime


def _waves(folder, name):
    data = read_columns(Path(folder) / name, 10)
    time_s = data[:, 0]
    for column in (2, 4, 6, 8):
        if numpy.any(data[:, column] != time_s):
            raise spice.BenchError(f"{name}: vectors on different time points")
    return time_s, [data[:, 1], data[:, 3], data[:, 5]], [data[:, 7], data[:, 9]]


def _run_waves(folder, corner, band, control, stimulus, stop, name):
    (Path(folder) / "ring_stimulus.spice").write_text(stimulus)
    spice.run(ISF_DECK, folder, {"control": control, "stop_time": f"{stop:.6e}", "max_step": f"{MAX_STEP:.3e}"},
              name=name + ".sp")
    (Path(folder) / "ring_isf.txt").rename(Path(folder) / (name + ".txt"))
    return _waves(folder, name + ".txt")


def settled_period(periods):
    """Final period of a ring that approaches it geometrically, from its last three periods.

    The bias and the ring settle over tens of periods; the kicks walk through the cycle with this
    period, and an error of 0.1% would bunch their phases.
    """
    last, previous = periods[-1] - periods[-2], periods[-2] - periods[-3]
    ratio = last / previous if previous != 0 else 0.0
    if not 0 < ratio < 0.9:
        return float(periods[-1])
    return float(periods[-1] + last * ratio / (1 - ratio))


def free_run(folder, corner, band, control, stop=FREE_STOP):
    """Period, swing and starve gate levels of the free-running ring, and its nodes over one cycle."""
    time_s, ring, gates = _run_waves(folder, corner, band, control, "", stop, "ring_free")
    half = corner["vdd"] / 2
    rising = crossings(time_s, ring[0], half)
    settled = rising[rising > 0.4 * stop]
    if len(settled) < 3:
        raise spice.BenchError(f"ring does not oscillate: {len(rising)} rising crossings of ring1 in {stop * 1e9:.1f} ns")
    periods = numpy.diff(settled)
    if len(periods) < 3 or numpy.ptp(periods[-3:]) > 2e-3 * periods[-1]:
        raise spice.BenchError(f"ring period not settled: {periods * 1e12} ps")
    period = settled_period(periods)
    first, last = settled[0], settled[-1]
    inside = (time_s >= first) & (time_s <= last)
    levels = [float(numpy.trapezoid(gate[inside], time_s[inside]) / (last - first)) for gate in gates]
    swing = float(ring[0][inside].max() - ring[0][inside].min())
    frozen = first + period * numpy.arange(FROZEN_POINTS) / FROZEN_POINTS
    voltages = numpy.array([numpy.interp(frozen, time_s, node) for node in ring]).T
    return {"period": period, "swing": swing, "levels": levels, "voltages": voltages, "reference": float(settled[-1])}


def impulse_sensitivity(folder, corner, band, control, period, kicks=KICKS_FIRST):
    """Phase step per coulomb of each kick, at its phase in its own node's cycle."""
    schedule, stop = kick_schedule(period, first=kicks)
    time_s, ring, _ = _run_waves(folder, corner, band, control, kick_sources(schedule), stop, "ring_kicks")
    half = corner["vdd"] / 2
    rising = [crossings(time_s, node, half, True) for node in ring]
    falling = [crossings(time_s, node, half, False) for node in ring]
    steps = phase_steps(rising + falling, schedule, period)
    phases = kick_phases(rising, schedule, period)
    charges = numpy.array([KICK_CHARGE * scale for _, _, scale in schedule])
    nodes = numpy.array([node for _, node, _ in schedule])
    return {"phases": phases, "sensitivity": steps / charges, "nodes": nodes,
            "scales": numpy.array([scale for _, _, scale in schedule]), "steps": steps}


def linearity(folder, corner, band, control, free, phase, sensitivity):
    """Step of a doubled kick over twice the step of a single kick at the same phase.

    The run starts as the free run did, so ring1's crossings up to the first kick are the free
    run's and the kick's phase is known beforehand.
    """
    period = free["period"]
    schedule, stop = linearity_schedule(period, free["reference"], phase, sensitivity * KICK_CHARGE)
    time_s, ring, _ = _run_waves(folder, corner, band, control, kick_sources(schedule), stop, "ring_linearity")
    half = corner["vdd"] / 2
    rising = [crossings(time_s, node, half, True) for node in ring]
    falling = [crossings(time_s, node, half, False) for node in ring]
    steps = phase_steps(rising + falling, schedule, period)
    phases = kick_phases(rising, schedule, period)
    if steps[0] == 0:
        raise spice.BenchError("single kick of the linearity pair moved nothing")
    return float(steps[1] / (2 * steps[0])), phases


def starve_gains(folder, corner, band, control, period, gates, levels):
    """Ring frequency against each starve gate voltage (Hz/V), central differences."""
    windows, stop = step_schedule(period, gates)
    stimulus = step_sources(windows, gates, levels)
    time_s, ring, _ = _run_waves(folder, corner, band, control, stimulus, stop + period, "ring_step")
    rising = crossings(time_s, ring[0], corner["vdd"] / 2)
    frequencies = []
    for first, last, _, _ in windows:
        edges = rising[(rising > first + STEP_SETTLE * period) & (rising < last)]
        if len(edges) < 3:
            raise spice.BenchError(f"starve step window at {first * 1e9:.2f} ns: too few crossings")
        frequencies.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return [(frequencies[2 * index] - frequencies[2 * index + 1]) / (2 * STEP_VOLTS) for index in range(len(gates))]


def ring_phase_noise(folder, corner, band, control, frequencies_hz, kicks=KICKS_FIRST, check_linearity=True):
    """Free-running SSB phase noise of the ring by source, from its ISF and .noise at its cycle.

    folder: a run folder from spice.prepare with pll_vco, pll_bias and pll_outbuf, used by this
    function alone (it writes params.spice and its own includes there); corner: spice.corner();
    band and control: the ring's lock band and control voltage, held by an ideal source, so the
    filter and pump are not in these figures. Returns L(f) in dBc/Hz for "ring" (its own devices,
    all three nodes), "bias" (pll_bias, the starve mirror and its filter, as frequency modulation)
    and "total" at frequencies_hz, with the oscillation frequency, the ISF figures, the noise used
    and the CPU time of each run. L(f) = S_phi / 2 throughout, S_phi one-sided. kicks: kicks on
    ring1; check_linearity: run the doubled kick, whose ratio no spectrum uses.

    These are estimates from simulated sensitivities and device noise: the transient is noiseless,
    and flicker comes from BSIM-CMG's defaults since the kit's cards carry no noise parameters.
    Left out: the noise's own dynamics within a cycle (each frozen point is a DC bias point, with
    the header and footer nodes at DC), the buffer on ring1 and the output buffer, noise near the
    harmonics other than white, amplitude noise, mismatch (which raises Gamma_dc and so the
    flicker up-conversion), and ring2 and ring3's noise other than by symmetry with ring1.
    """
    folder = Path(folder)
    offsets = numpy.asarray(frequencies_hz, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or numpy.any(offsets <= 0):
        raise spice.BenchError("offsets must be a list of positive frequencies")
    cells = subcircuits((folder / "cells.spice").read_text())
    classes = classify(cells)
    gates = classes["gates"]
    (folder / "ring_devices.spice").write_text(instances(cells, band, gates))
    cpu = {"start": _cpu()}

    # FREE RUN
    free = free_run(folder, corner, band, control)
    period = free["period"]
    cpu["free"] = _cpu() - cpu_mark(cpu)

    # KICKS AND STARVE STEPS
    isf = impulse_sensitivity(folder, corner, band, control, period, kicks)
    cpu["kicks"] = _cpu() - cpu_mark(cpu)
    isf["linearity"] = isf["linearity_phase"] = float("nan")
    if check_linearity:
        single = isf["nodes"] == 0
        peak = int(numpy.argmax(numpy.abs(isf["sensitivity"] * single)))
        ratio, pair_phases = linearity(folder, corner, band, control, free, isf["phases"][peak],
                                       isf["sensitivity"][peak])
        isf["linearity"] = ratio
        isf["linearity_phase"] = float(pair_phases[0])
        cpu["linearity"] = _cpu() - cpu_mark(cpu)
    gains = starve_gains(folder, corner, band, control, period, gates, free["levels"])
    cpu["step"] = _cpu() - cpu_mark(cpu)

    # FROZEN CYCLE
    (folder / "ring_frequency.spice").write_text(frequency_output(gates, gains))
    names = noise_names(classes["ring"] | classes["bias"])
    sampled = list(range(0, FROZEN_POINTS, FREQUENCY_EVERY))
    results, rerun = frozen_noise(folder, control, free["voltages"], [names[member] for member in classes["ring"]],
                                  [names[member] for member in classes["bias"]])
    capacitance = numpy.array(spice.need(results, *[f"capacitance_{index}" for index in sampled]))
    if numpy.any(capacitance <= 0):
        raise spice.BenchError(f"ring1 capacitance not positive: {capacitance}")
    current_spectra = []
    frequency_spectra = []
    for index in range(FROZEN_POINTS):
        plots = read_raw(folder / f"current_{index}.raw")
        current_spectra.append(device_spectra(plots[-1][1], names, classes["ring"]))
        if index in sampled:
            plots = read_raw(folder / f"frequency_{index}.raw")
            frequency_spectra.append(device_spectra(plots[-1][1], names, classes["bias"]))
    cpu["noise"] = _cpu() - cpu_mark(cpu)
    result = combine(free, isf, capacitance, current_spectra, frequency_spectra, gains, gates, offsets, cpu)
    result["rerun_points"] = rerun
    return result


def cpu_mark(cpu):
    """CPU time at the end of the last run booked in cpu."""
    return cpu["start"] + sum(value for key, value in cpu.items() if key != "start")


def noise_names(members):
    """Noise vector stem of each device: n.xvco.n8 for a transistor, r.xvco.r1 for a resistor."""
    names = {}
    for member in members:
        kind = member.split(".")[-1][0]
        names[member] = f"{kind}.{member}"
    return names


def combine(free, isf, capacitance, current_spectra, frequency_spectra, gains, gates, offsets, cpu):
    period = free["period"]
    oscillation = 1 / period
    phases = numpy.arange(FROZEN_POINTS) * 2 * math.pi / FROZEN_POINTS

    # ISF OF EACH NODE
    # ring1's own kicks give its curve; ring2 and ring3, each in its own cycle, are read against it
    single = isf["scales"] == 1
    first = single & (isf["nodes"] == 0)
    if numpy.count_nonzero(first) < 8:
        raise spice.BenchError("too few kicks on ring1 for its ISF")
    curve = periodic_curve(isf["phases"][first], isf["sensitivity"][first])
    charge_max = float(capacitance.mean() * free["swing"])
    gamma = isf["sensitivity"][first] * charge_max
    gamma_rms, gamma_dc = isf_figures(isf["phases"][first], isf["sensitivity"][first], charge_max)
    peak = float(numpy.max(numpy.abs(isf["sensitivity"][first])))
    differences = []
    for node in (1, 2):
        chosen = single & (isf["nodes"] == node)
        if numpy.count_nonzero(chosen) < 2:
            raise spice.BenchError(f"too few kicks on {RING_NODES[node]} for the symmetry check")
        differences.append(isf["sensitivity"][chosen] - curve(isf["phases"][chosen]))
    differences = numpy.concatenate(differences)
    symmetry = float(numpy.max(numpy.abs(differences))) / peak
    symmetry_rms = float(numpy.sqrt(numpy.mean(differences ** 2))) / peak
    linearity = isf["linearity"]

    # RING DEVICES
    sensitivity = curve(phases)
    phase_psd, white_current = ring_noise_sum(sensitivity, current_spectra, oscillation, offsets)
    ring = 3 * phase_psd / 2

    # BIAS PATH
    frequency_psd = numpy.zeros_like(offsets)
    for frequency, found in frequency_spectra:
        for total, _ in found.values():
            frequency_psd += spectrum_at(frequency, total, offsets)
    frequency_psd /= len(frequency_spectra)
    bias = frequency_noise_to_phase_noise(frequency_psd, offsets)

    flicker_1mhz = []
    for frequency, found in current_spectra:
        flicker_1mhz.append(sum(float(spectrum_at(frequency, one_over_f, [1e6])[0]) for _, one_over_f in found.values()))
    return {
        "offsets_hz": offsets,
        "ring": decibels(ring),
        "bias": decibels(bias),
        "total": decibels(ring + bias),
        "oscillation_hz": oscillation,
        "isf_rms": gamma_rms,
        "isf_dc": gamma_dc,
        "isf_peak_rad_per_fc": peak * 1e-15,
        "isf_symmetry_error": symmetry,  # largest ring2 or ring3 kick off ring1's curve, over the peak
        "isf_symmetry_rms": symmetry_rms,
        "kick_linearity": linearity,
        "kick_linearity_phase_rad": isf["linearity_phase"],
        "kicks": int(len(isf["steps"])),
        "charge_max_c": charge_max,
        "node_capacitance_f": float(capacitance.mean()),
        "swing_v": free["swing"],
        "white_current_a2_per_hz": float(numpy.mean(white_current)),
        "flicker_current_1mhz_a2_per_hz": float(numpy.mean(flicker_1mhz)),
        "starve_gates": gates,
        "starve_gains_hz_per_v": [float(gain) for gain in gains],
        "bias_frequency_psd_hz2_per_hz": frequency_psd,
        "cpu_s": {key: value for key, value in cpu.items() if key != "start"},
    }


# COMMAND BENCH

TARGET = 24 * 250e6
OFFSETS = numpy.logspace(4, 8, 41)
REPORTED = ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz"))
SEARCH_STOP = 2e-9


def ring_frequency(folder, corner, band, control):
    cells = subcircuits((Path(folder) / "cells.spice").read_text())
    (Path(folder) / "ring_devices.spice").write_text(instances(cells, band, classify(cells)["gates"]))
    time_s, ring, _ = _run_waves(folder, corner, band, control, "", SEARCH_STOP, "ring_search")
    rising = crossings(time_s, ring[0], corner["vdd"] / 2)
    rising = rising[rising > 0.4 * SEARCH_STOP]
    if len(rising) < 3:
        raise spice.BenchError(f"band {band} at {control:.3f} V: ring does not oscillate")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def lock_point(folder, corner, control, target=TARGET):
    """Slowest band that reaches the target at control, then the control voltage that meets it."""
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if ring_frequency(folder, corner, middle, control) >= target:
            low = middle
        else:
            high = middle
    band = low
    first = ring_frequency(folder, corner, band, control)
    second_control = control - 0.02
    second = ring_frequency(folder, corner, band, second_control)
    gain = (first - second) / (control - second_control)
    if gain <= 0:
        raise spice.BenchError(f"band {band}: ring gain not positive")
    locked = control - (first - target) / gain
    if not 0.1 < locked < corner["vdd"] - 0.1:
        raise spice.BenchError(f"band {band} meets {target / 1e9:.2f} GHz only at {locked:.3f} V")
    return band, locked


def measure():
    corner = spice.corner()
    folder = spice.prepare(Path(spice.environment("SIGNOFF_DIR")) / "ring_noise", include_top=False)
    started = _cpu()
    search = spice.prepare(Path(spice.environment("SIGNOFF_DIR")) / "search", include_top=False)
    band, control = lock_point(search, corner, corner["vdd"] / 2)
    spice.figure("search_cpu_s", _cpu() - started)
    spice.figure("band", band)
    spice.figure("control_v", control)

    result = ring_phase_noise(folder, corner, band, control, OFFSETS)
    # estimates from simulated sensitivities and device noise: the transient itself is noiseless
    for offset, label in REPORTED:
        index = int(numpy.argmin(numpy.abs(OFFSETS - offset)))
        for source in ("ring", "bias", "total"):
            spice.figure(f"{source}_estimate_{label}_dbc", result[source][index])
    # the plan wants the bias path below the ring's own at every offset from 10 kHz to 100 MHz
    excess = result["bias"] - result["ring"]
    spice.figure("bias_over_ring_max_db", float(excess.max()))
    spice.figure("bias_over_ring_max_offset_hz", float(OFFSETS[int(numpy.argmax(excess))]))
    spice.figure("oscillation_ghz", result["oscillation_hz"] / 1e9)
    for key in ("isf_rms", "isf_dc", "isf_peak_rad_per_fc", "isf_symmetry_error", "isf_symmetry_rms", "kick_linearity",
                "node_capacitance_f", "swing_v", "white_current_a2_per_hz", "flicker_current_1mhz_a2_per_hz"):
        spice.figure(key, result[key])
    for gate, gain in zip(result["starve_gates"], result["starve_gains_hz_per_v"]):
        spice.figure(f"gain_{gate}_ghz_per_v", gain / 1e9)
    spice.figure("rerun_points", len(result["rerun_points"]))
    for key, value in result["cpu_s"].items():
        spice.figure(f"cpu_{key}_s", value)
    spice.figure("cpu_s", sum(result["cpu_s"].values()))


if __name__ == "__main__":
    spice.main_guard(measure)
