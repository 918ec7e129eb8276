import math
import re
import resource
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lomswallowpll import jitter, model, pump, ring_input, spice, startup
from lomswallowpll.registers import DIVISORS, PUMP_CODES, REFERENCE_HZ, SEARCH_EDGES

RING_DECK = "benches/model_ring.sp"
LOAD_DECK = "benches/model_load.sp"
LOW, HIGH = "low", "high"
OFFSET_V = 0.08  # lock curves at vmid and this either side
# the starve mirror settles about 0.6 ns after the kick at the start of each reading
SETTLE_S = 0.7e-9
MAX_STEP_S = 4e-12
SLOT_SPARE = 1.15  # run length over four periods of the expected one
SWEEP_FLOOR = 0.98  # of the lowest target; the sweep ends two bands below it
# the sweep starts near the band that meets the highest target with this to spare, placed by two
# anchor bands read first; a search's trial bands before it are read on their own
SWEEP_TOP = 1.03
ANCHOR_BANDS = (16, 32)
ANCHOR_PERIOD_S = 0.35e-9  # generous: band 32 runs near 3 GHz at ss
MEASURE_ROUNDS = 3
# one reload: the latency moves with the prescaler's state at the load over one prescaler cycle, so
# a second program read a second state, not a property of N
LOAD_PROGRAMS = (24,)
LOAD_CLOCK_HZ = 6e9
LOAD_AT_CYCLES = (8.37,)
# the first reload loads M - 1, so the first div_out edge comes about N cycles after div_load
LOAD_EXCESS_CYCLES = (-4, 8)
# trap at reltol 3e-3 moves the latency by 0.002 cycles against 1e-3 (tt) in two thirds of the time;
# where it stalls at a div_out edge (ff), trap at 1e-3 runs, then gear
LOAD_METHODS = (("trap", "3e-3"), ("trap", "1e-3"), ("gear", "3e-3"))
PARALLEL = 2
UNEVEN = 0.02  # largest difference of the two periods read, over their mean
SUPPLY_SPARE = 1.3  # period guess at another supply over the corner's
# the vctrl wire; the ring's control input is measured at the corner (ring_input)
VCTRL_WIRE_F = 0.15e-15
FILTER_CELL = "pll_lf"
RELOCK_FILE = "relock.csv"


# NETLIST VALUES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise spice.BenchError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def filter_values(cells, corner):
    """R, C1 and C2 of the loop filter from the netlist, at the corner's spread."""
    body = re.search(rf"^\.subckt {FILTER_CELL} .*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise spice.BenchError(f"cell {FILTER_CELL} is missing from the netlist")
    values = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or words[0] not in ("R1", "C1", "C2"):
            continue
        match = re.fullmatch(r"\{([0-9.]+[a-z]*)\*(rscale|cscale)\}", words[3].lower())
        if not match:
            raise spice.BenchError(f"{FILTER_CELL}: unexpected value {words[3]} on {words[0]}")
        values[words[0]] = spice_number(match.group(1)) * corner[match.group(2)]
    if set(values) != {"R1", "C1", "C2"}:
        raise spice.BenchError(f"{FILTER_CELL}: R1, C1 or C2 not found")
    return values["R1"], values["C1"], values["C2"]


# RING TABLE
# every band at vmid from code 0 down to the slowest target, then each search's lock band at the
# offsets; the search's other bands below the sweep are read at vmid beside the lock curves

def slot_text(slots):
    """Control lines that read each (code, offset from vmid, label, expected period) slot."""
    lines = []
    for code, offset, label, period in slots:
        stop = SETTLE_S + 4.3 * period * SLOT_SPARE
        lines += [f"let control = $vmid + {offset:.4g}", "alterparam vctrl=$&control"]
        lines += [f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(6)]
        lines += ["reset", f"tran 1p {stop:.4e} 0 {MAX_STEP_S:.3g}"]
        lines += [f"meas tran t_{name} when v(out)=$half rise={rise} td={SETTLE_S:.4g}"
                  for name, rise in (("first", 2), ("middle", 3), ("last", 4))]
        lines += ["let period = (t_last - t_first) / 2", "let frequency = 1 / period",
                  "let uneven = abs(t_last - 2 * t_middle + t_first) / period",
                  f'echo "result f_{label}_{code} = $&frequency"',
                  f'echo "result uneven_{label}_{code} = $&uneven"',
                  f'echo "result control_{label} = $&control"', "destroy all"]
    return "\n".join(lines) + "\n"


def ring_run(folder, name, first=1, last=0, slots=(), stop_below=0.0, supply=None):
    """supply: vdd of the run, overriding the corner's (params come after the header)."""
    part = spice.prepare(Path(folder) / name, include_top=False)
    (part / "ring_slots.spice").write_text(slot_text(slots))
    params = {"first_code": first, "last_code": last, "stop_below": f"{stop_below:.6g}", "preset_level": 1,
              "settle": f"{SETTLE_S:.4g}", "max_step": f"{MAX_STEP_S:.3g}"}
    if supply is not None:
        params["vdd"] = f"{supply:g}"
    return spice.run(RING_DECK, part, params)


def search_path(frequencies, target):
    """Bands one search visits at vmid and the band it ends on: six binary decisions, then the
    nearer of the two boundary codes. target: the threshold of every decision, or a list of seven,
    one a decision. A band missing from frequencies lies past the sweep's end, below every target,
    so it reads slow."""
    targets = list(target) if isinstance(target, (list, tuple)) else [target] * 7
    band = 0
    visited = []
    for index, bit in enumerate(reversed(range(6))):
        trial = band | (1 << bit)
        visited.append(trial)
        if frequencies.get(trial, 0.0) > targets[index]:
            band = trial
    if band in (0, 63):
        return band, visited
    visited.append(band + 1)
    if band + 1 not in frequencies:
        return band, visited
    return min((band, band + 1), key=lambda code: abs(frequencies[code] - targets[6])), visited


def check_even(results, label):
    """Fail on a reading whose two periods differ: a ring still starting or a bad crossing."""
    (value,) = spice.need(results, f"uneven_{label}")
    if not 0 <= value <= UNEVEN:
        raise spice.BenchError(f"ring reading {label}: its two periods differ by {100 * value:.1f}%")


def sweep_start(results, top):
    """First band of the vmid sweep: two codes before the one that the anchor bands put at top.

    The bank is close to linear in capacitance, so the period is close to linear in the code; the
    bands before the start are read only where a search visits them."""
    (fast, slow) = spice.need(results, *(f"f_vmid_{code}" for code in ANCHOR_BANDS))
    for code in ANCHOR_BANDS:
        check_even(results, f"vmid_{code}")
    if not 0 < slow < fast:
        raise spice.BenchError(f"anchor bands read {fast / 1e9:.3f} and {slow / 1e9:.3f} GHz, not falling")
    first, last = ANCHOR_BANDS
    code = first + (1 / top - 1 / fast) * (last - first) / (1 / slow - 1 / fast)
    return int(min(max(0, math.floor(code) - 2), 61))


def ring_centre(results, stop_below, first=0):
    """Bands at vmid from the sweep: contiguous from first, ending at 63 or two bands below stop_below."""
    (vmid,) = spice.need(results, "vmid")
    codes = sorted(int(key[len("f_vmid_"):]) for key in results if key.startswith("f_vmid_"))
    if not codes or codes != list(range(first, first + len(codes))):
        raise spice.BenchError(f"ring sweep read bands {codes}, not a run from band {first}")
    centre = {}
    for code in codes:
        check_even(results, f"vmid_{code}")
        centre[code] = results[f"f_vmid_{code}"]
    if min(centre.values()) <= 0:
        raise spice.BenchError("a band has no positive frequency at vmid")
    last = codes[-1]
    if last != 63 and not (last >= first + 1 and centre[last] < stop_below and centre[last - 1] < stop_below):
        raise spice.BenchError(f"ring sweep stopped at band {last} above {stop_below / 1e9:.3f} GHz")
    return centre, vmid


def excess(latencies, divisor):
    """Load latency over N cycles at N: measured, else the mean excess of the measured programs."""
    if divisor in latencies:
        return latencies[divisor] - divisor
    return sum(value - known for known, value in latencies.items()) / len(latencies)


def thresholds(latencies):
    """Ring frequency above which each search decision reads fast at each N: N x 250 MHz raised by
    the load latency's excess over N cycles, spread across the K periods that decision counts."""
    return {divisor: [divisor * REFERENCE_HZ * (1 + excess(latencies, divisor) / (model.decision_edges(index)
                                                                                 * divisor))
                      for index in range(7)]
            for divisor in DIVISORS}


def search_bias(latencies):
    """The largest search bias over N of the full decisions, signed, as a share of the target."""
    biases = [excess(latencies, divisor) / (SEARCH_EDGES * divisor) for divisor in DIVISORS]
    return max(biases, key=abs)


def coarse_bias(latencies):
    """The same for the first decisions, which count fewer edges."""
    edges = model.decision_edges(0)
    return max((excess(latencies, divisor) / (edges * divisor) for divisor in DIVISORS), key=abs)


def lock_bands(centre, latencies):
    """Each N's search band as the model's search ends, and the bands past the sweep that it and
    the search with every decision at SEARCH_EDGES, which the model compares, visit."""
    bands, unread = set(), set()
    for divisor, targets in thresholds(latencies).items():
        band, visited = search_path(centre, targets)
        bands.add(band)
        full = divisor * REFERENCE_HZ * (1 + excess(latencies, divisor) / (SEARCH_EDGES * divisor))
        visited += search_path(centre, full)[1]
        unread.update(code for code in visited if code not in centre)
    return sorted(bands), sorted(unread)


def period_guess(centre, code):
    """A generous period for a band off the sweep: before it, the nearest band read after it; past
    it, the slowest read, 3% longer a code beyond it."""
    after = [known for known in centre if known > code]
    if after:
        return 1 / centre[min(after)]
    last = max(centre)
    return (1 + 0.03 * max(0, code - last)) / centre[last]


def ring_curves(bands, centre, vmid, results):
    """Controls and each lock band's frequencies at vmid - 80 mV, vmid and vmid + 80 mV."""
    low, high = spice.need(results, f"control_{LOW}", f"control_{HIGH}")
    controls = np.array([low, vmid, high])
    if np.any(np.diff(controls) <= 0):
        raise spice.BenchError(f"ring curve controls do not rise: {controls}")
    frequencies = {}
    for code in bands:
        if code not in centre:
            raise spice.BenchError(f"lock band {code} has no reading at vmid")
        low_f, high_f = spice.need(results, f"f_{LOW}_{code}", f"f_{HIGH}_{code}")
        check_even(results, f"{LOW}_{code}")
        check_even(results, f"{HIGH}_{code}")
        row = np.array([low_f, centre[code], high_f])
        if min(row) <= 0 or np.any(np.diff(row) <= 0):
            raise spice.BenchError(f"band {code}: frequency not rising with control: {row}")
        frequencies[code] = [float(value) for value in row]
    return controls, frequencies


def read_bands(folder, name, centre, codes):
    """Bands at vmid read after the sweep, added to centre."""
    slots = [(code, 0.0, "vmid", period_guess(centre, code)) for code in codes]
    results = ring_run(folder, name, slots=slots)
    for code in codes:
        check_even(results, f"vmid_{code}")
        (value,) = spice.need(results, f"f_vmid_{code}")
        if value <= 0:
            raise spice.BenchError(f"band {code} has no positive frequency at vmid")
        centre[code] = value


# RING AT THE ENDS OF THE SUPPLY RANGE
# the wake from a band stored at the other end of the range: the middle N's lock band read at vmid
# at each end of the range that is not the corner's, its ratio taken for every band (at tt the
# lowest and highest N's bands read within 0.6% of each other at each end, hand runs on the
# blocks of the CI run at ba7f8c4); the rest of the loop stays at the corner's supply

def supply_bands(centre, latencies):
    """The band the search ends on at the middle N."""
    divisor = DIVISORS[len(DIVISORS) // 2]
    return [search_path(centre, thresholds(latencies)[divisor])[0]]


def supply_readings(folder, corner, centre, latencies):
    """{supply: {band: Hz at that supply's vmid}} at each end of the range other than the corner's."""
    codes = supply_bands(centre, latencies)
    readings = {}
    for supply in model.SUPPLY_ENDS_V:
        if abs(supply - corner["vdd"]) < 1e-6:
            continue
        slots = [(code, 0.0, "vmid", SUPPLY_SPARE / centre[code]) for code in codes]
        results = ring_run(folder, f"ring_supply_{supply:g}", slots=slots, supply=supply)
        readings[supply] = {}
        for code in codes:
            check_even(results, f"vmid_{code}")
            (value,) = spice.need(results, f"f_vmid_{code}")
            if value <= 0:
                raise spice.BenchError(f"band {code} has no positive frequency at {supply:g} V")
            readings[supply][code] = value
    return readings



# DIVIDER LOAD LATENCY

def load_latency(folder):
    part = spice.prepare(Path(folder) / "load", include_top=False)
    for method, tolerance in LOAD_METHODS:
        (part / "load_integration.spice").write_text(f".options method={method} reltol={tolerance}\n")
        try:
            results = spice.run(LOAD_DECK, part)
            break
        except spice.BenchError:
            log = part / Path(LOAD_DECK).with_suffix(".log").name
            if (method, tolerance) == LOAD_METHODS[-1] or not spice.stalled(log):
                raise
    count = len(LOAD_PROGRAMS)
    cycles = spice.need(results, *[f"latency_{index}" for index in range(count)])
    edges = spice.need(results, *[f"load_edge_{index}" for index in range(count)])
    period = 1 / LOAD_CLOCK_HZ
    for index, edge in enumerate(edges):
        if abs(edge / period - LOAD_AT_CYCLES[index]) > 1:
            raise spice.BenchError(f"reload {index} read at {edge:.4g} s, outside its own slot")
    low, high = LOAD_EXCESS_CYCLES
    for divisor, value in zip(LOAD_PROGRAMS, cycles):
        if not divisor + low <= value <= divisor + high:
            raise spice.BenchError(f"divider load latency at N = {divisor} out of range: {value:.2f} cycles")
    return dict(zip(LOAD_PROGRAMS, cycles))


# FILTER PRESET

def preset_tau(folder):
    """Time constant (s) of the filter's pull to vmid in preset, from the pump bench's preset deck."""
    results = spice.run(pump.PRESET_DECK, spice.subfolder(folder, "preset"), {"cring": ring_input.parameter(folder)})
    (tau,) = spice.need(results, "preset_tau")
    if not 0 < tau < 50e-9:
        raise spice.BenchError(f"filter preset time constant reads {tau * 1e9:.3g} ns")
    return tau


# RELOCK TRACE

def write_relock(path, blocks, figures):
    """The worst relock pair again, each divider edge from the N change with its error from the
    static offset, vctrl and the N in force, for the relock plot."""
    bands = {divisor: int(figures[f"band_n{divisor}"]) for divisor in DIVISORS}
    start, target = int(figures["relock_worst_from_n"]), int(figures["relock_worst_to_n"])
    trace = {}
    seconds, _, _ = model.relock(blocks, bands, start, target, trace=trace)
    if abs(seconds * 1e9 - figures["relock_ns"]) > 1e-6:
        raise spice.BenchError(f"relock trace from {start} to {target} gives {seconds * 1e9:.3f} ns, "
                               f"not the figure's {figures['relock_ns']:.3f} ns")
    plant, changed = trace["plant"], trace["changed"]
    edges, errors = plant.phase_errors()
    controls = np.interp(edges, plant.reference_edges, plant.controls)
    divisors = np.where(edges <= changed, start, target)
    np.savetxt(path, np.column_stack([edges - changed, errors - blocks.static_offset_s, controls, divisors]),
               delimiter=",", header="time_s,settling_error_s,vctrl_v,divisor", comments="")


# MEASURE

def characterise(folder, corner):
    cells = (folder / "cells.spice").read_text()
    for cell in ("pll_pfd", "pll_cp", "pll_lf", "pll_bias", "pll_vco", "pll_div", "pll_outbuf"):
        if f".subckt {cell} " not in cells:
            raise spice.BenchError(f"cell {cell} is missing from the netlist")
    resistor, c1, c2 = filter_values(cells, corner)
    # first, since the offset search's lock runs load vctrl with the same reading
    c2 += ring_input.at_corner(folder) + VCTRL_WIRE_F
    codes = sorted(set(PUMP_CODES.values()))
    lock_code = PUMP_CODES[max(DIVISORS)]

    # every job is one ngspice run, so the pool's size bounds the runs at once
    stop_below = SWEEP_FLOOR * min(DIVISORS) * REFERENCE_HZ
    top = SWEEP_TOP * max(DIVISORS) * REFERENCE_HZ

    def sweep():
        anchors = ring_run(folder, "ring_anchor", slots=[(code, 0.0, "vmid", ANCHOR_PERIOD_S) for code in ANCHOR_BANDS])
        first = sweep_start(anchors, top)
        centre, vmid = ring_centre(ring_run(folder, "ring_sweep", first, 63, (), stop_below), stop_below, first)
        for code in ANCHOR_BANDS:
            centre.setdefault(code, anchors[f"f_vmid_{code}"])
        return centre, vmid

    with ThreadPoolExecutor(PARALLEL) as pool:
        sweep = pool.submit(sweep)
        currents = {code: pool.submit(pump.pump_currents, folder, code) for code in codes}
        # the pump bench's offset search: the feedback skew that nulls the net charge a period
        offset = pool.submit(pump.offset_search, folder, cells, lock_code, 0, (c1, c2))
        latency = pool.submit(load_latency, folder)
        preset = pool.submit(preset_tau, folder)
        start = pool.submit(startup.bias_start, folder)
        wake = pool.submit(startup.bias_wake, folder)
        opening = pool.submit(startup.ring_release, folder)

        centre, vmid = sweep.result()
        latency = latency.result()
        bands, unread = lock_bands(centre, latency)
        # a lock band may lie before the sweep's start, so these come first; a band read may turn
        # a search onto others
        for round in range(MEASURE_ROUNDS):
            if not unread:
                break
            pool.submit(read_bands, folder, f"ring_search_{round}", centre, unread).result()
            bands, unread = lock_bands(centre, latency)
        if unread:
            raise spice.BenchError(f"the searches still visit bands {unread} that were not read")
        # the ring at the ends of the supply range; the model takes the bands that its searches
        # visit there and the table lacks from the period's line through the nearest bands read
        readings = pool.submit(supply_readings, folder, corner, centre, latency)
        # lock curves bypassed, as the centre row; the plant adds the bias filter's opening
        sides = [pool.submit(ring_run, folder, f"ring_lock_{label}", 1, 0,
                             [(code, sign * OFFSET_V, label, 1 / centre[code]) for code in bands])
                 for sign, label in ((-1, LOW), (1, HIGH))]
        locks = {}
        for side in sides:
            locks.update(side.result())
        table = {}
        for code, future in currents.items():
            ups, downs, _ = future.result()
            table[code] = (np.array([0.2, corner["vdd"] / 2, corner["vdd"] - 0.2]), ups, downs)
        offset, _, _, (_, lock_run) = offset.result()
        preset = preset.result()
        start = start.result()
        wake = max(wake.result().values())
        opening = opening.result()
        readings = readings.result()

    controls, frequencies = ring_curves(bands, centre, vmid, locks)
    ring = model.RingTable(controls=controls, frequencies=frequencies, centre=centre, centre_control=vmid,
                           shape="parabola")
    return model.Blocks(
        ring=ring,
        pump_up_a={code: float(np.interp(vmid, columns[0], columns[1])) for code, columns in table.items()},
        pump_down_a={code: float(np.interp(vmid, columns[0], columns[2])) for code, columns in table.items()},
        pump_table={code: [[float(value) for value in column] for column in columns]
                    for code, columns in table.items()},
        resistor_ohm=resistor, c1_farad=c1, c2_farad=c2, vmid=vmid, vdd=corner["vdd"],
        static_offset_s=offset, load_latency_cycles=latency[max(DIVISORS)],
        load_latency_by_divisor=latency, bias_start_s=start, filter_tau_s=opening["tau"],
        bypass_step=opening["step"], bypass_drift=opening["drift"], preset_tau_s=preset,
        wake_start_s=wake, supply_ring=readings, notes={"corner": corner["name"], "lock_run": str(lock_run)})


def main():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    blocks = characterise(folder, corner)
    (folder / "blocks.json").write_text(blocks.to_json())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("block_cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    spice.figure("ring_input_ff", ring_input.at_corner(folder) * 1e15)
    spice.figure("c2_ff", blocks.c2_farad * 1e15)
    spice.figure("static_offset_ps", blocks.static_offset_s * 1e12)
    spice.figure("load_latency_cycles", blocks.latency(max(DIVISORS)))
    spice.figure("search_bias_pct", 100 * search_bias(blocks.load_latency_by_divisor))
    spice.figure("search_coarse_bias_pct", 100 * coarse_bias(blocks.load_latency_by_divisor))
    spice.figure("bias_start_ns", blocks.bias_start_s * 1e9)
    spice.figure("wake_start_ns", blocks.wake_start_s * 1e9)
    spice.figure("bypass_step_pct", blocks.bypass_step * 100)
    spice.figure("bypass_drift_pct", blocks.bypass_drift * 100)
    spice.figure("preset_tau_ns", blocks.preset_tau_s * 1e9)
    spice.figure("vmid_v", blocks.vmid)
    for supply, readings in sorted(blocks.supply_ring.items()):
        # the ring at that end of the range over the corner's, at the lowest and highest N's bands
        for band, value in sorted(readings.items()):
            spice.figure(f"supply_{supply * 1000:.0f}mv_band{band}_pct",
                         100 * (value / blocks.ring.centre[band] - 1))
    try:
        windows = model.corner_windows(corner["name"])
    except ValueError as error:
        raise spice.BenchError(f"model: {error}") from error
    figures = None
    for round in range(MEASURE_ROUNDS):
        try:
            figures = model.evaluate(blocks, windows=windows)
            break
        except model.UnmeasuredBand as missing:
            # a search decision close to its threshold took a path past the bands read
            read_bands(folder, f"ring_model_{round}", blocks.ring.centre, [missing.band])
        except ValueError as error:
            raise spice.BenchError(f"model: {error}") from error
    if figures is None:
        raise spice.BenchError(f"model: searches still need unread bands after {MEASURE_ROUNDS} rounds")
    for name, value in figures.items():
        spice.figure(name, value)
    write_relock(folder / RELOCK_FILE, blocks, figures)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    spice.figure("model_cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)

    # JITTER
    # at N = 24 with the model's band, code and lock control, so the estimate does not search again;
    # an estimate from simulated sensitivities and device noise, as the transient is noiseless
    divisor = max(DIVISORS)
    band = int(figures[f"band_n{divisor}"])
    control = figures[f"vctrl_n{divisor}"]
    target = spice.subfolder(folder, "jitter")
    try:
        # the steering states' shares at lock from the offset search's last run, at the N = 24 code
        fractions = jitter.pulse_fractions(Path(blocks.notes["lock_run"]) / "pulses.txt")
        estimates, _ = jitter.estimate(target, corner, blocks, band, PUMP_CODES[divisor], control, fractions)
    except jitter.JitterError as error:
        raise spice.BenchError(f"jitter: {error}") from error
    shutil.copyfile(target / jitter.SPECTRA_FILE, folder / jitter.SPECTRA_FILE)
    for name, value in estimates.items():
        spice.figure(name, value)
    # ngspice runs and the model's own arithmetic
    seconds = sum(usage.ru_utime + usage.ru_stime
                  for usage in (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
    spice.figure("cpu_minutes", seconds / 60)


if __name__ == "__main__":
    spice.main_guard(main)
