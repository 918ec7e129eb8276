import ast
import math
import resource
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lomswallowpll import ring_input, spice
from lomswallowpll.registers import PUMP_CODES
from lomswallowpll.spur import SpurError, read_waveform, spur

LOCK_DECK = "benches/pump.sp"
RING_DECK = "benches/pump_ring.sp"
CURRENT_DECK = "benches/pump_current.sp"
PRESET_DECK = "benches/pump_preset.sp"
WINDOW_DECK = "benches/pump_window.sp"
WINDOW_METHOD = "method=trap"
WINDOW_FALLBACK = "method=gear"

REFERENCE = 250e6
DIVISORS = (16, 20, 24)
SEEDS = range(1, 11)
MISMATCH_CELLS = ("pll_pfd", "pll_cp", "pll_lf", "pll_bias")
# the detector's lock window draws from a second stream of each seed, so that adding it left
# every other device's draw as it was
SECOND_STREAM = ("pll_pfd", "xwindow_")
# the power-down devices of every cell draw from a third, so that adding them left the others' draws
# as they were
POWER_DOWN_PREFIXES = ("npd_", "xpd_")
SIGMA_VT = 0.030  # V for one fin
# lock runs of two periods; the first period after the detector's release reads within
# 0.1 ps of the later ones at tt
LOCK_PERIODS = 2
RELEASE_PERIODS = 3
OFFSET_TOLERANCE = 0.5e-12
OFFSET_RUNS = 6
PROBE_STEP = 4e-12  # feedback skew added in the second period of a search's first run
KV_STEP = 0.03  # V each side of vmid
# ring runs end after the fourth rising edge: the kick, then four periods with room for a band's error
RING_START = 0.4e-9
RING_PERIODS = 4
ANCHOR_STOPS = (1.2e-9, 2.4e-9)  # bands 0 and 63, down to 2 GHz
# pulse widths of the current deck, as in benches/pump_current.sp
CURRENT_WIDTHS = (100e-12, 250e-12)
PARALLEL = 2
# lock window: detector-alone cycles 1.2 ns apart with 0.3 ns feedback pulses, so that errors up
# to 0.4 ns either way keep every edge in its own cycle
WINDOW_PERIOD = 1.2e-9
WINDOW_PULSE = 0.3e-9
WINDOW_LIMIT = 0.4e-9
WINDOW_TOLERANCE = 0.5e-12
WINDOW_POINTS = 3  # errors a sign in each bisection run after the first
# the first run's errors, in reset pulses: W came to 1.06 to 1.12 reset pulses at tt, ss, ff and
# ss at -40 C (pump bench runs of the design notes, schematic), so the first run leaves a bracket
# of a tenth of one
WINDOW_FIRST = (1.0, 1.1, 1.2, 1.3)
WINDOW_RUNS = 8
# pulse difference at the window's inputs against the error asked for: 5 ps and 5% (the early
# pulse rises 11 ps late at ss when the feedback leads by 277 ps)
WINDOW_PULSE_SLIP = (5e-12, 0.05)
WINDOW_WIDE_CHECK = 3  # lock_window_wide must read outside at 3 W
WINDOW_SLOPE_SPAN = 0.15  # cycles within 15% of an edge give the slack's slope there

# the ring's control input on vctrl is measured at the corner (ring_input), once a bench run
# vctrl at lock sits near vdd/2, where the band search leaves it
LOCK_VOLTAGE = "{vdd/2}"
START_LINE = ".ic v(vctrl)={lock} v(xfilter.zero)={lock}\n"
TOLERANCE_LINE = ".options rshunt=1e9 reltol=1e-5\n"
CAREFUL_LINE = ".options chgtol=1e-16\n"


def bits(code, prefix):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(6)}


def _subcircuits(text):
    """Each subcircuit's header words and element lines, by name."""
    cells = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            cells[cell] = (words, [])
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and not words[0].startswith(("*", ".")):
            cells[cell][1].append(line)
    return cells


SCALES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}


def _value(expression, names):
    """A size from a number, a parameter or a braced expression of them; a number may carry a
    SPICE scale (60n)."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"\b(\d+(?:\.\d*)?(?:e[+-]?\d+)?)(meg|[fpnumkg])\b",
                  lambda match: match.group(1) + SCALES[match.group(2).lower()], text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise spice.BenchError(f"unreadable size {expression!r}") from error
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}

    def visit(node):
        if isinstance(node, ast.Expression):
            return visit(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](visit(node.left), visit(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -visit(node.operand)
        raise spice.BenchError(f"unreadable size {expression!r}")

    return visit(tree)


def _parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def with_mismatch(text, seed):
    """Cells netlist with a fixed-seed threshold offset on every transistor of the pump's cells.

    Each instance of a child inside those cells gets its own renamed copy of the child, down
    every level, so that no two instances share an offset. Draws run depth first in netlist order;
    the instances that SECOND_STREAM names draw, in the same order, from a second stream, and the
    power-down devices (POWER_DOWN_PREFIXES) from a third."""
    first = numpy.random.default_rng(seed)
    second = numpy.random.default_rng([seed, 1])
    third = numpy.random.default_rng([seed, 2])
    cells = _subcircuits(text)
    names = set(cells)

    def expand(cell, lines, sizes, path, copies, generator=None):
        out = []
        for line in lines:
            words = line.split()
            kind = words[0][0].upper()
            if generator is None:
                streamed = (cell, words[0].lower()[:len(SECOND_STREAM[1])]) == SECOND_STREAM
                draws = second if streamed else first
                if words[0].lower().startswith(POWER_DOWN_PREFIXES):
                    draws = third
            else:
                draws = generator
            if kind == "+":
                raise spice.BenchError(f"continuation line in {cell}: {line}")
            if kind == "N":
                fins = _parameters(words).get("nfin")
                if fins is None:
                    raise spice.BenchError(f"device without nfin in {cell}: {line}")
                count = _value(fins, sizes)
                if count < 1:
                    raise spice.BenchError(f"device with {count} fins in {cell}: {line}")
                line = f"{line} delvtrand={draws.normal(0, SIGMA_VT / math.sqrt(count)):.6g}"
            elif kind == "X":
                nets = [word for word in words[1:] if "=" not in word]
                child = nets[-1] if nets else None
                if child in cells:
                    header, body = cells[child]
                    child_sizes = {key: _value(value, {}) for key, value in _parameters(header[2:]).items()}
                    child_sizes.update({key: _value(value, sizes)
                                        for key, value in _parameters(words[1:]).items()})
                    copy = "_".join((child, *path, words[0].lower()))
                    if copy in names:
                        raise spice.BenchError(f"mismatch copy {copy} already exists")
                    names.add(copy)
                    copy_lines = expand(child, body, child_sizes, path + (words[0].lower(),), copies, draws)
                    copies.append(" ".join([header[0], copy, *header[2:]]))
                    copies.extend(copy_lines)
                    copies.append(".ends")
                    index = max(i for i, word in enumerate(words) if word == child)
                    line = " ".join(words[:index] + [copy] + words[index + 1:])
            out.append(line)
        return out

    out = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        if cell in MISMATCH_CELLS and words and words[0].lower() == ".ends":
            header, body = cells[cell]
            copies = []
            out.extend(expand(cell, body, {key: _value(value, {}) for key, value in _parameters(header[2:]).items()},
                              (), copies))
            out.append(line)
            out.extend(copies)
            cell = None
            continue
        if words and words[0].lower() == ".ends":
            cell = None
        # the cell's elements come back at its .ends, with their draws
        if cell in MISMATCH_CELLS and words and not words[0].startswith(("*", ".")):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def subfolder(folder, name, cells=None):
    target = Path(folder) / name
    target.mkdir(exist_ok=True)
    for item in ("header.spice", ".spiceinit"):
        shutil.copyfile(Path(folder) / item, target / item)
    (target / "cells.spice").write_text(cells if cells is not None else (Path(folder) / "cells.spice").read_text())
    return target


# FILTER

def filter_capacitors(cells, cscale):
    """C1 and C2 of pll_lf (farads) at the corner's cscale, read from the cells netlist."""
    values = {}
    cell = None
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell == "pll_lf" and words[0].upper() in ("C1", "C2"):
            match = re.fullmatch(r"\{([0-9.]+(?:e-?\d+)?)([fpn]?)\*cscale\}", words[3]) if len(words) > 3 else None
            if not match or words[4:] not in ([], ["m=1"]):
                raise spice.BenchError(f"pll_lf: cannot read capacitor {line.strip()!r}")
            scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]
            values[words[0].upper()] = float(match.group(1)) * scale * cscale
    if set(values) != {"C1", "C2"}:
        raise spice.BenchError("pll_lf: C1 or C2 missing from the netlist")
    return values["C1"], values["C2"]


def period_charges(results, series, shunt, periods):
    """Net charge (coulombs) the pump left on the filter in each reference period.

    results: the lock deck's control_uv_K and zero_uv_K, microvolts from the first reading;
    series: C1 behind the resistor; shunt: every capacitance on vctrl itself."""
    charges = []
    before = 0.0
    for index in range(1, periods + 1):
        control, zero = spice.need(results, f"control_uv_{index}", f"zero_uv_{index}")
        total = 1e-6 * (series * zero + shunt * control)
        charges.append(total - before)
        before = total
    return charges


# RING GAIN

def ring_frequency(folder, name, band, control, stop):
    target = subfolder(folder, name)
    results = spice.run(RING_DECK, target, {"vctrl": f"{control:.6g}", "stop": f"{stop:.4g}", **bits(band, "b")})
    (frequency,) = spice.need(results, "frequency")
    if frequency <= 0:
        raise spice.BenchError(f"ring at band {band}, {control:.3f} V: no oscillation")
    return frequency


def spur_divisors(codes):
    """The N whose ring gain the spur needs. With one pump code for every N the lock runs are one,
    the ripple is the same, and the spur grows with the ring gain alone. Kv/f is flat in N, as the
    register table's one code assumes: the model bench's bandwidth over N, which follows Kv/f,
    spread 4 to 10% at each corner in the CI run at 9451d62, where N = 20 would need 20% to pass
    N = 24. So the fastest N has the largest gain and the worst spur. Otherwise every N."""
    if len(set(codes.values())) == 1:
        return (max(codes),)
    return tuple(sorted(codes))


def ring_gains(folder, corner, pool, divisors=DIVISORS):
    """Lock band and Kv (Hz/V) around vdd/2 for each N; the band from 1/f linear in the code."""
    middle = corner["vdd"] / 2
    fast, slow = pool.map(lambda job: ring_frequency(folder, f"ring_band{job[0]}", job[0], middle, job[1]),
                          ((0, ANCHOR_STOPS[0]), (63, ANCHOR_STOPS[1])))
    jobs = []
    for divisor in divisors:
        target = divisor * REFERENCE
        share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
        band = int(min(63, max(0, round(63 * share))))
        for sign in (-1, 1):
            jobs.append((divisor, band, sign, RING_START + RING_PERIODS / target))
    frequencies = list(pool.map(
        lambda job: ring_frequency(folder, f"ring_n{job[0]}_{'low' if job[2] < 0 else 'high'}", job[1],
                                   middle + job[2] * KV_STEP, job[3]), jobs))
    gains = {}
    for index, divisor in enumerate(divisors):
        low, high = frequencies[2 * index], frequencies[2 * index + 1]
        gains[divisor] = (jobs[2 * index][1], (high - low) / (2 * KV_STEP), (high + low) / 2)
    return gains


# PUMP CURRENT

def currents_from_charges(charges, widths=CURRENT_WIDTHS):
    """Up and down current (A) from the current deck's four period charges.

    charges: both w1, both w2, up w2 with down w1, up w1 with down w2 (coulombs out of the
    pump). Each edge's own charge is common to both members of a difference and cancels."""
    if len(charges) != 4:
        raise spice.BenchError(f"expected four period charges, got {len(charges)}")
    both_short, both_long, up_long, down_long = charges
    span = widths[1] - widths[0]
    if span <= 0:
        raise spice.BenchError("current deck widths not increasing")
    total = (up_long - down_long) / span
    difference = (both_long - both_short) / span
    up, down = (total + difference) / 2, (total - difference) / 2
    if up <= 0 or down <= 0:
        raise spice.BenchError(f"pump current not positive: up {up:.3g} A, down {down:.3g} A")
    return up, down


def lock_currents(folder, code, control=LOCK_VOLTAGE, name=None):
    """Up and down current (A) of one code with vctrl held at control, short pulses at the lock rate."""
    name = name or f"current_{code}"
    target = subfolder(folder, name)
    results = spice.run(CURRENT_DECK, target, {**bits(code, "i"), "lock": control}, name=f"{name}.sp")
    charges = [1e-15 * value for value in spice.need(results, *(f"charge_fc_{index}" for index in range(1, 5)))]
    return currents_from_charges(charges)


def pump_currents(folder, code):
    """Up and down currents at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, with their mismatch in percent."""
    vdd = spice.corner()["vdd"]
    levels = (0.2, vdd / 2, vdd - 0.2)
    pairs = [lock_currents(folder, code, f"{level:.6g}", f"current_{code}_{index}") for index, level in enumerate(levels)]
    ups = numpy.array([pair[0] for pair in pairs])
    downs = numpy.array([pair[1] for pair in pairs])
    return ups, downs, 200 * (ups - downs) / (ups + downs)


# LOCK

def lock_run(folder, cells, code, seed, skew, name, periods=LOCK_PERIODS, full=False, step=0.0, fallback=False,
             careful=False):
    """One lock transient from the operating point with preset held; results and its folder.

    fallback: run at the default reltol at once, for a seed whose operating point needed it before.
    careful: chgtol 1e-16, at once, for a search whose run stopped at an edge before; a run that
    stops with the time step too small is repeated so, and counted."""
    try:
        results, target = _lock_attempts(folder, cells, code, seed, skew, name, periods, full, step, fallback,
                                         careful)
    except spice.BenchError:
        if careful or not spice.stalled(Path(folder) / name / f"{name}.log"):
            raise
        return lock_run(folder, cells, code, seed, skew, name, periods, full, step, fallback, True)
    results["careful"] = int(careful)
    return results, target


def _lock_attempts(folder, cells, code, seed, skew, name, periods, full, step, fallback, careful):
    target = subfolder(folder, name, with_mismatch(cells, seed) if seed else cells)
    params = {**bits(code, "i"), "skew": f"{skew:.6g}", "step": f"{step:.6g}",
              "cring": ring_input.parameter(folder),
              "lock": LOCK_VOLTAGE, "periods": periods, "full": int(full)}
    text = (Path(spice.ROOT) / LOCK_DECK).read_text()
    for line in (START_LINE, TOLERANCE_LINE):
        if line not in text:
            raise spice.BenchError(f"{LOCK_DECK}: no line {line!r}")
    if full:
        # preset holds the filter at vmid through the operating point, so no initial condition
        text = text.replace(START_LINE, "")
    if careful:
        # trap's error check then acts on the detector's nodes, under 1 fC, and shortens the steps
        # at its edges: a mismatch seed with the lock window stopped at the first edge at ff
        text = text.replace(TOLERANCE_LINE, TOLERANCE_LINE + CAREFUL_LINE)
    deck = target / f"source_{name}.sp"
    deck.write_text(text)
    results = None
    log = target / f"{name}.log"
    if not fallback:
        try:
            results = spice.run(deck, target, params, name=f"{name}.sp")
            results["fallback"] = 0
        except spice.BenchError:
            if not log.exists() or "operating point could not be simulated" not in log.read_text():
                raise
    if results is None:
        # some seeds' operating points converge only at the default reltol; the run is
        # repeated there and counted, since its charge reads about 25 aC less precisely
        deck.write_text(text.replace(TOLERANCE_LINE, TOLERANCE_LINE.replace(" reltol=1e-5", "")))
        try:
            results = spice.run(deck, target, params, name=f"{name}.sp")
        except spice.BenchError:
            if not log.exists() or "operating point could not be simulated" not in log.read_text():
                raise
            # a seed whose operating point fails at both tolerances is run with a 100 GOhm shunt
            deck.write_text(text.replace(TOLERANCE_LINE, ".options rshunt=1e11\n"))
            results = spice.run(deck, target, params, name=f"{name}.sp")
        results["fallback"] = 1
    spice.need(results, "vmid", "power", "release_start", "release_edge")
    return results, target


def find_offset(net_charge, start=0.0, tolerance=OFFSET_TOLERANCE, runs=OFFSET_RUNS):
    """Feedback skew (s) at which the net charge a period is nulled to within tolerance.

    net_charge(skew, probe) -> (charge in coulombs, slope, kept). The first run probes: it
    also returns the charge's slope in skew (C/s), measured by stepping the skew within the run.
    The rest return slope None, and only they can end the search, so that the kept value always
    comes from a run held at one skew. Once readings of both signs are in hand, a step that
    leaves their bracket is replaced by its midpoint, since the simulated charge carries a few
    tens of attocoulombs of numerical noise. Returns skew, residual (s), runs and the kept value."""
    charge, slope, _ = net_charge(start, True)
    if slope is None or slope <= 0:
        raise spice.BenchError(f"net charge does not grow with the feedback skew: slope {slope}")
    low, high = (start, None) if charge < 0 else (None, start)
    last = (start, charge)
    skew = start - charge / slope
    for count in range(2, runs + 1):
        charge, _, kept = net_charge(skew, False)
        residual = charge / slope
        if abs(residual) < tolerance:
            return skew, residual, count, kept
        if charge < 0:
            low = skew if low is None else max(low, skew)
        else:
            high = skew if high is None else min(high, skew)
        if skew != last[0] and (charge - last[1]) / (skew - last[0]) > 0:
            slope = (charge - last[1]) / (skew - last[0])
        last = (skew, charge)
        skew = skew - charge / slope
        if low is not None and high is not None and not min(low, high) < skew < max(low, high):
            skew = (low + high) / 2
    raise spice.BenchError(f"static offset not found to {tolerance * 1e12:.2f} ps in {runs} runs; "
                           f"last residual {residual * 1e12:.2f} ps")


def offset_search(folder, cells, code, seed, capacitors, start=0.0, fallbacks=None, carefuls=None):
    """find_offset on lock runs of one code and seed; returns skew, residual, runs, last run.

    fallbacks: a list that gets one entry a run, 1 where the run fell back to the default reltol.
    The operating point is taken with preset held, before any skew acts, so it is the same in every
    run of a search: once one run has fallen back, the rest go to the default reltol at once.
    carefuls: the same for runs at chgtol 1e-16; once one run needed it, the rest run so, so that
    the search compares charges read alike."""
    series, shunt = capacitors
    count = [0]
    fallbacks = [] if fallbacks is None else fallbacks
    carefuls = [] if carefuls is None else carefuls
    fallen = []
    careful = []

    def net_charge(skew, probe):
        count[0] += 1
        step = PROBE_STEP if probe else 0.0
        results, target = lock_run(folder, cells, code, seed, skew, f"lock_code{code}_seed{seed}_run{count[0]}",
                                   step=step, fallback=bool(fallen), careful=bool(careful))
        fallbacks.append(results["fallback"])
        carefuls.append(results["careful"])
        if results["fallback"]:
            fallen.append(count[0])
        if results["careful"]:
            careful.append(count[0])
        first, second = period_charges(results, series, shunt, LOCK_PERIODS)
        if probe:
            return first, (second - first) / step, (results, target)
        return second, None, (results, target)

    return find_offset(net_charge, start)


def pulse_width(target):
    """Width (s) of the last up and down pulses, at half supply."""
    data = numpy.loadtxt(target / "pulses.txt")
    time = data[:, 0]
    widths = []
    for column in (1, 3):
        value = data[:, column]
        half = value.max() / 2
        above = value > half
        rises = numpy.nonzero(~above[:-1] & above[1:])[0]
        falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
        if len(rises) < 2 or len(falls) < 2:
            raise spice.BenchError(f"{target.name}: fewer than two pump pulses")
        edge = lambda index: time[index] + (half - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        rise = edge(rises[-1])
        later = falls[falls > rises[-1]]
        if len(later) == 0:
            raise spice.BenchError(f"{target.name}: last pump pulse does not end")
        widths.append(edge(later[0]) - rise)
    return widths


def lock_spur(target, gain):
    time, value = read_waveform(target / "vctrl.txt")
    try:
        return spur(time, value, REFERENCE, gain, LOCK_PERIODS)
    except SpurError as error:
        raise spice.BenchError(f"{target.name}: {error}") from error


# LOCK WINDOW

def feedback_source(errors, period=WINDOW_PERIOD):
    """The window deck's feedback.spice: reference edges at 1 ns and every period after, the
    feedback late by each error (s) in turn, and the cycle count."""
    if not errors:
        raise spice.BenchError("window run without a cycle")
    if max(abs(error) for error in errors) > WINDOW_LIMIT:
        raise spice.BenchError(f"window error beyond {WINDOW_LIMIT * 1e12:.0f} ps: {errors}")
    points = ["0 0"]
    for index, error in enumerate(errors):
        rise = 1e-9 + index * period + error
        points += [f"{rise:.6g} 0", f"{rise + 25e-12:.6g} {{vdd}}", f"{rise + WINDOW_PULSE:.6g} {{vdd}}",
                   f"{rise + WINDOW_PULSE + 25e-12:.6g} 0"]
    lines = [f"Vref ref_source 0 pulse(0 {{vdd}} 1n 25p 25p {period / 2 - 25e-12:.6g} {period:.6g})",
             "Vfb fb_source 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    lines += [f".csparam cycles={len(errors)}", f".csparam period={period:.6g}"]
    return "\n".join(lines) + "\n"


def window_cycles(results, errors):
    """Each cycle's reading of the window deck: the error asked for, inside and wide, and the
    pulse difference at the window's inputs and the slack at the inside flip-flop (s)."""
    cycles = []
    for index, error in enumerate(errors, 1):
        inside, wide, pulse, slack = spice.need(results, f"inside_{index}", f"wide_{index}", f"pulse_ps_{index}",
                                                f"slack_ps_{index}")
        for name, level in (("lock_window", inside), ("lock_window_wide", wide)):
            if 0.1 < level < 0.9:
                raise spice.BenchError(f"window cycle {index}: {name} at {level:.2f} of the supply")
        if abs(pulse * 1e-12 - error) > WINDOW_PULSE_SLIP[0] + WINDOW_PULSE_SLIP[1] * abs(error):
            raise spice.BenchError(f"window cycle {index}: pulse difference {pulse:.2f} ps for an error of "
                                   f"{error * 1e12:.2f} ps")
        cycles.append({"error": error, "inside": inside > 0.5, "wide": wide > 0.5, "pulse": pulse * 1e-12,
                       "slack": slack * 1e-12})
    return cycles


def window_run(folder, name, errors):
    """One window deck of the nominal detector, one error a cycle; its cycles' readings. A first
    cycle at no error goes before them and is dropped: the first cycle after preset's release
    reads about 3 ps less slack than the later ones at tt."""
    target = subfolder(folder, name)
    (target / "feedback.spice").write_text(feedback_source([0.0, *errors]))
    try:
        results = spice.run(WINDOW_DECK, target, {}, name=f"{name}.sp")
    except spice.BenchError:
        # the time step collapsed at the reference driver's edge at ff in the clean-clone CI run at
        # ba7f8c4, with chgtol 1e-16 as well: rerun with gear, which runs through (34 CPU-s)
        if not spice.stalled(target / f"{name}.log"):
            raise
        text = (Path(spice.ROOT) / WINDOW_DECK).read_text()
        if WINDOW_METHOD not in text:
            raise
        deck = target / f"source_{name}.sp"
        deck.write_text(text.replace(WINDOW_METHOD, WINDOW_FALLBACK))
        results = spice.run(deck.resolve(), target, {}, name=f"gear_{name}.sp")
    return window_cycles(results, [0.0, *errors])[1:]


def window_flips(run_cycles, guess, tolerance=WINDOW_TOLERANCE, points=WINDOW_POINTS, runs=WINDOW_RUNS,
                 first=WINDOW_FIRST):
    """Input phase error (s) at which lock_window turns outside, for each sign, by bisection.

    run_cycles(errors) -> a reading a cycle ('inside'). The first run reads each sign at the
    first multiples of guess; each further run reads points errors inside each sign's bracket,
    or further out while nothing reads outside, until both brackets are narrower than tolerance.
    A reading inside beyond one outside, by more than tolerance, fails. Returns {+1: W, -1: W}
    (+1: feedback late, up leads), the runs and every cycle read."""
    if guess <= 0:
        raise spice.BenchError(f"window guess not positive: {guess}")
    brackets = {1: [0.0, None], -1: [0.0, None]}
    readings = []
    levels = {sign: [guess * scale for scale in first] for sign in (1, -1)}
    for count in range(1, runs + 1):
        errors = [sign * level for sign in (1, -1) for level in levels[sign]]
        readings += run_cycles(errors)
        for sign in (1, -1):
            ins = [abs(cycle["error"]) for cycle in readings if cycle["error"] * sign > 0 and cycle["inside"]]
            outs = [abs(cycle["error"]) for cycle in readings if cycle["error"] * sign > 0 and not cycle["inside"]]
            if ins and outs and max(ins) > min(outs) + tolerance:
                raise spice.BenchError(f"lock_window reads inside at {sign * max(ins) * 1e12:.2f} ps but outside "
                                       f"at {sign * min(outs) * 1e12:.2f} ps")
            brackets[sign] = [max(ins, default=0.0), min(outs, default=None)]
        if all(high is not None and high - low < tolerance for low, high in brackets.values()):
            return {sign: (low + high) / 2 for sign, (low, high) in brackets.items()}, count, readings
        for sign, (low, high) in brackets.items():
            if high is None:
                levels[sign] = [max(low, guess) * scale for scale in (1.5, 2.0, 2.5)]
            elif high - low < tolerance:
                levels[sign] = []
            else:
                levels[sign] = [low + (high - low) * step / (points + 1) for step in range(1, points + 1)]
    raise spice.BenchError(f"lock_window's edge not found to {tolerance * 1e12:.2f} ps in {runs} runs: "
                           + ", ".join(f"{sign:+d}: {low * 1e12:.2f} to "
                                       f"{'none' if high is None else f'{high * 1e12:.2f}'} ps"
                                       for sign, (low, high) in brackets.items()))


def window_slope(readings, width, share=WINDOW_SLOPE_SPAN):
    """Slack lost for each second of input error near the edge (no unit), each sign: the least
    squares slope over the cycles read within share of the edge."""
    slopes = {}
    for sign, edge in width.items():
        near = [(abs(cycle["error"]), cycle["slack"]) for cycle in readings
                if cycle["error"] * sign > 0 and abs(abs(cycle["error"]) - edge) <= share * edge]
        if len(near) < 2 or max(error for error, _ in near) - min(error for error, _ in near) <= 0:
            raise spice.BenchError(f"too few window cycles near the {sign:+d} edge for its slope")
        slope = -float(numpy.polyfit(*zip(*near), 1)[0])
        if not 0.3 < slope < 2:
            raise spice.BenchError(f"window slack falls {slope:.2f} s a second of error near the {sign:+d} edge")
        slopes[sign] = slope
    return slopes


def window_checks(width):
    """Errors (s) of the check run: 2 W, W / 2, W and the wide check, each sign."""
    wide = min(WINDOW_WIDE_CHECK * width, WINDOW_LIMIT)
    return [sign * level for level in (2 * width, width / 2, width, wide) for sign in (1, -1)]


def window_misreads(width, cycles):
    """Wrong readings of the check run: lock_window inside at 2 W or outside at W / 2,
    lock_window_wide outside at W or inside at the wide check (3 W)."""
    count = 0
    wide = min(WINDOW_WIDE_CHECK * width, WINDOW_LIMIT)
    for cycle in cycles:
        level = abs(cycle["error"])
        if math.isclose(level, 2 * width) and cycle["inside"]:
            count += 1
        elif math.isclose(level, width / 2) and not cycle["inside"]:
            count += 1
        elif math.isclose(level, width) and not cycle["wide"]:
            count += 1
        elif math.isclose(level, wide) and cycle["wide"]:
            count += 1
    return count


def window_measure(folder, guess):
    """The nominal detector's window: both edges (s) by bisection, the slack's slope at each and
    the runs."""
    count = [0]

    def cycles(errors):
        count[0] += 1
        return window_run(folder, f"window_run{count[0]}", errors)

    flips, runs, readings = window_flips(cycles, guess)
    return flips, window_slope(readings, flips), runs


def window_readings(locks, references, slopes):
    """Each lock run's reading (s): its pulse difference at the window's inputs, moved by its
    window's own shift against the nominal detector at the same pulse difference.

    locks: (pulse, slack) of each lock run, the nominal first; references: the nominal detector's
    cycle (pulse, slack) asked for at each lock run's pulse. The shift is the lock run's slack
    less the reference's, less the same for the nominal lock run (the lock run's pump and period
    against the deck's), over the slack's slope at that sign's edge, and moves the reading toward
    the edge when the slack is short."""
    if len(locks) != len(references) or len(locks) < 2:
        raise spice.BenchError("window readings: lock runs and reference cycles do not pair")
    shifts = []
    for (pulse, slack), (reference_pulse, reference_slack) in zip(locks, references):
        sign = 1 if pulse >= 0 else -1
        # the reference cycle lands within a ps of the lock run's pulse; its slack is moved there
        moved = reference_slack - slopes[sign] * (abs(pulse) - abs(reference_pulse))
        shifts.append((slack - moved, sign))
    base = shifts[0][0]
    return [pulse - sign * (shift - base) / slopes[sign]
            for (pulse, _), (shift, sign) in zip(locks, shifts)]


def window_bound(readings):
    """Mean, standard deviation (over the seeds, n - 1) and the bound |mean| + 4 sigma (s)."""
    values = numpy.asarray(readings, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise spice.BenchError(f"window readings unusable: {readings}")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 4 * sigma

# BENCH

def measure():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    cells = (folder / "cells.spice").read_text()
    for cell in ("pll_pfd", "pll_cp", "pll_lf", "pll_bias", "pll_vco"):
        if f".subckt {cell} " not in cells:
            raise spice.BenchError(f"cell {cell} is missing from the netlist")
    series, c2 = filter_capacitors(cells, corner["cscale"])
    # C2, the ring's input and vctrl's wire load; the switches' own capacitance is left out
    capacitors = (series, c2 + ring_input.at_corner(folder) + 0.15e-15)
    spice.figure("ring_input_ff", ring_input.at_corner(folder) * 1e15)
    codes = {divisor: PUMP_CODES[divisor] for divisor in DIVISORS}
    used = sorted(set(PUMP_CODES.values()))

    with ThreadPoolExecutor(PARALLEL) as pool:
        fallbacks = []
        carefuls = []
        nominal = {code: pool.submit(offset_search, folder, cells, code, 0, capacitors, 0.0, fallbacks, carefuls)
                   for code in used}
        currents = {code: pool.submit(lock_currents, folder, code) for code in used}
        preset = pool.submit(lambda: spice.run(PRESET_DECK, subfolder(folder, "preset"),
                                               {"cring": ring_input.parameter(folder)}))
        release = pool.submit(lock_run, folder, cells, codes[DIVISORS[-1]], 0, 0.0, "release",
                              RELEASE_PERIODS, True)
        gains = ring_gains(folder, corner, pool, spur_divisors(codes))
        nominal = {code: future.result() for code, future in nominal.items()}

        # worst N from the nominal spur, then the mismatch seeds there
        spurs = {divisor: lock_spur(nominal[codes[divisor]][3][1], gains[divisor][1]) for divisor in gains}
        worst_divisor = max(gains, key=lambda divisor: spurs[divisor]["sum_dbc"])
        worst_code = codes[worst_divisor]
        # the window's edges on the nominal detector alone, guessed from the nominal reset pulse
        window = pool.submit(window_measure, folder, max(pulse_width(nominal[worst_code][3][1])))
        seeds = {seed: pool.submit(offset_search, folder, cells, worst_code, seed, capacitors,
                                   nominal[worst_code][0], fallbacks, carefuls) for seed in SEEDS}
        seeds = {seed: future.result() for seed, future in seeds.items()}
        currents = {code: future.result() for code, future in currents.items()}
        preset = preset.result()
        release = release.result()
        window = window.result()

    # RING GAIN
    for divisor, (band, gain, frequency) in gains.items():
        if gain <= 0:
            raise spice.BenchError(f"ring gain not positive at N = {divisor}")
        spice.figure(f"band_n{divisor}", band)
        spice.figure(f"kv_n{divisor}_ghz_per_v", gain / 1e9)
        spice.figure(f"f_n{divisor}_ghz", frequency / 1e9)

    # PUMP CURRENT
    mismatches = []
    for code, (up, down) in currents.items():
        mismatch = 200 * (up - down) / (up + down)
        mismatches.append(mismatch)
        spice.figure(f"icp_up_code{code}_ua", up * 1e6)
        spice.figure(f"icp_down_code{code}_ua", down * 1e6)
        spice.figure(f"cp_mismatch_code{code}_pct", mismatch)
    spice.figure("cp_mismatch_pct", max(mismatches, key=abs))

    # PRESET AND RELEASE
    (tau, vmid) = spice.need(preset, "preset_tau", "preset_vmid")
    if tau <= 0:
        raise spice.BenchError(f"preset time constant not positive: {tau}")
    spice.figure("preset_tau_ns", tau * 1e9)
    spice.figure("vmid_preset_v", vmid)
    results, _ = release
    first, high, low = spice.need(results, "release_start", "release_high", "release_low")
    spice.figure("release_kick_mv", 1e3 * max(high - first, first - low))
    steps = [abs(run[3][0]["release_edge"] - run[3][0]["release_start"]) for run in (*nominal.values(), *seeds.values())]
    spice.figure("release_step_mv", 1e3 * max(steps))

    # STATIC OFFSET
    for code, (skew, residual, runs, _) in nominal.items():
        spice.figure(f"static_offset_code{code}_ps", skew * 1e12)
    for divisor in DIVISORS:
        spice.figure(f"static_offset_n{divisor}_ps", nominal[codes[divisor]][0] * 1e12)
    spice.figure("static_offset_ps", max((value[0] for value in nominal.values()), key=abs) * 1e12)
    every = [*nominal.values(), *seeds.values()]
    spice.figure("static_offset_worst_ps", max((value[0] for value in every), key=abs) * 1e12)
    spice.figure("offset_residual_ps", max((value[1] for value in every), key=abs) * 1e12)
    spice.figure("offset_runs", sum(value[2] for value in every))
    spice.figure("offset_fallback_runs", sum(fallbacks))
    spice.figure("offset_careful_runs", sum(carefuls))

    # SPUR
    for divisor in gains:
        spice.figure(f"spur_n{divisor}_nominal_dbc", spurs[divisor]["sum_dbc"])
    seed_spurs = {seed: lock_spur(value[3][1], gains[worst_divisor][1]) for seed, value in seeds.items()}
    worst = max([(spurs[worst_divisor], 0), *((result, seed) for seed, result in seed_spurs.items())],
                key=lambda item: item[0]["sum_dbc"])
    spice.figure("spur_dbc", worst[0]["sum_dbc"])
    spice.figure("spur_fundamental_dbc", worst[0]["fundamental_dbc"])
    spice.figure("spur_worst_n", worst_divisor)
    spice.figure("spur_worst_seed", worst[1])

    # LOCK WINDOW
    # each lock run's pulse difference and slack against the nominal detector's at the same pulse
    # difference, so that the window's own mismatch counts in the reading
    flips, slopes, window_runs = window
    width = min(flips.values())
    kept = [nominal[worst_code][3][0], *(value[3][0] for value in seeds.values())]
    locks = [tuple(1e-12 * value for value in spice.need(results, "window_pulse_ps", "window_slack_ps"))
             for results in kept]
    # one run of the nominal detector at each lock run's pulse difference, then the checks; the
    # nominal lock run's pulse difference less its skew carries the skew to each pulse difference
    carry = locks[0][0] - nominal[worst_code][0]
    references = window_run(folder, "window_references",
                            [pulse - carry for pulse, _ in locks] + window_checks(width))
    misreads = window_misreads(width, references[len(locks):])
    readings = window_readings(locks, [(cycle["pulse"], cycle["slack"]) for cycle in references[:len(locks)]],
                               slopes)
    mean, sigma, bound = window_bound(readings[1:])
    pulses = [pulse for pulse, _ in locks[1:]]
    spice.figure("window_ps", width * 1e12)
    spice.figure("window_up_leads_ps", flips[1] * 1e12)
    spice.figure("window_down_leads_ps", flips[-1] * 1e12)
    spice.figure("window_pulse_mean_ps", numpy.mean(pulses) * 1e12)
    spice.figure("window_pulse_sigma_ps", numpy.std(pulses, ddof=1) * 1e12)
    spice.figure("window_shift_sigma_ps",
                 numpy.std([reading - pulse for reading, pulse in zip(readings[1:], pulses)], ddof=1) * 1e12)
    spice.figure("window_reading_mean_ps", mean * 1e12)
    spice.figure("window_reading_sigma_ps", sigma * 1e12)
    spice.figure("window_reading_worst_ps", max(readings[1:], key=abs) * 1e12)
    spice.figure("window_bound_ps", bound * 1e12)
    spice.figure("window_margin_ps", (width - bound) * 1e12)
    spice.figure("window_misreads", misreads)
    # the outputs at lock, nominal and seeds, against the readings
    levels = [spice.need(results, "window_inside", "window_wide") for results in kept]
    for inside, wide in levels:
        if 0.1 < inside < 0.9 or 0.1 < wide < 0.9:
            raise spice.BenchError(f"window outputs between levels at lock: {inside:.2f}, {wide:.2f} of the supply")
    spice.figure("window_outside_at_lock", sum(inside < 0.5 for inside, _ in levels))
    spice.figure("window_wide_outside_at_lock", sum(wide < 0.5 for _, wide in levels))
    spice.figure("window_reading_disagreements",
                 sum((inside > 0.5) != (abs(reading) < flips[1 if reading >= 0 else -1])
                     for (inside, _), reading in zip(levels, readings)))
    spice.figure("window_runs", window_runs + 1)

    # DETECTOR AND POWER
    results, target = nominal[codes[DIVISORS[-1]]][3]
    widths = pulse_width(target)
    spice.figure("pfd_reset_ps", 1e12 * max(widths))
    spice.figure("pfd_reset_min_ps", 1e12 * min(widths))
    spice.figure("power_mw", 1e3 * results["power"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(measure)
