import re
import resource
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lomswallowpll import jitter, model, pump, spice, startup
from lomswallowpll.registers import DIVISORS, PUMP_CODES, REFERENCE_HZ, SEARCH_EDGES

RING_DECK = "benches/model_ring.sp"
LOAD_DECK = "benches/model_load.sp"
HALVES = ((0, 31), (32, 63))
OFFSETS_V = (-0.08, 0.0, 0.08)  # lock bands about vmid
CODE_SLOTS = 12
LOAD_PROGRAMS = (24,)
LOAD_CLOCK_HZ = 6e9
LOAD_FIRST_CYCLES = 30.37
LOAD_SPACING_CYCLES = 50
LOAD_STEP_SCALES = (1.0, 0.7)
PARALLEL = 3
UNEVEN = 0.02  # largest difference of the two periods read, over their mean
# ring control input and the vctrl wire, at tt; scaled by cscale
RING_INPUT_F = pump.RING_INPUT
VCTRL_WIRE_F = 0.15e-15
FILTER_CELL = "pll_lf"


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

def ring_params(first, last, codes=(), preset=1, first_period=0.4e-9):
    codes = list(codes) + [-1] * (CODE_SLOTS - len(codes))
    params = {"first_code": first, "last_code": last, "preset_level": preset,
              "first_period": f"{first_period:.4g}"}
    params.update({f"code{index}": code for index, code in enumerate(codes)})
    params.update({f"offset{index}": f"{offset:.4g}" for index, offset in enumerate(OFFSETS_V)})
    return params


def ring_run(folder, name, first, last, codes=(), preset=1, first_period=0.4e-9):
    part = spice.prepare(Path(folder) / name, include_top=False)
    return spice.run(RING_DECK, part, ring_params(first, last, codes, preset, first_period))


def search_band(frequencies, target):
    """Six binary decisions at vmid, then the nearer of the two boundary codes."""
    band = 0
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        if frequencies[trial] > target:
            band = trial
    if band in (0, 63):
        return band
    return min((band, band + 1), key=lambda code: abs(frequencies[code] - target))


def check_even(results, label):
    """Fail on a reading whose two periods differ: a ring still starting or a bad crossing."""
    (value,) = spice.need(results, f"uneven_{label}")
    if not 0 <= value <= UNEVEN:
        raise spice.BenchError(f"ring reading {label}: its two periods differ by {100 * value:.1f}%")


def ring_centre(results):
    (vmid,) = spice.need(results, "vmid")
    spice.need(results, *[f"f_vmid_{code}" for code in range(64)])
    for code in range(64):
        check_even(results, f"vmid_{code}")
    centre = {code: results[f"f_vmid_{code}"] for code in range(64)}
    if min(centre.values()) <= 0:
        raise spice.BenchError("a band has no positive frequency at vmid")
    return centre, vmid


def lock_bands(centre, excess):
    """Each N's search band as the model's search ends: a decision reads fast above N x 250 MHz
    raised by the load latency's excess over N cycles, spread across K periods."""
    wanted = sorted({search_band(centre, divisor * REFERENCE_HZ * (1 + excess / (SEARCH_EDGES * divisor)))
                     for divisor in DIVISORS})
    return [wanted[index:index + CODE_SLOTS] for index in range(0, len(wanted), CODE_SLOTS)]


def ring_curves(groups, results):
    offsets = OFFSETS_V
    controls = np.asarray(spice.need(results, *[f"control_{index}" for index in range(len(offsets))]))
    order = np.argsort(controls)
    frequencies = {}
    for code in (code for group in groups for code in group):
        row = np.asarray(spice.need(results, *[f"f_{index}_{code}" for index in range(len(offsets))]))[order]
        for index in range(len(offsets)):
            check_even(results, f"{index}_{code}")
        if min(row) <= 0 or np.any(np.diff(row) <= 0):
            raise spice.BenchError(f"band {code}: frequency not rising with control: {row}")
        frequencies[code] = [float(value) for value in row]
    return controls[order], frequencies


# DIVIDER LOAD LATENCY

def load_latency(folder):
    part = spice.prepare(Path(folder) / "load", include_top=False)
    # the clock driver's edge can stall the time step (ff); the divider bench retries shorter too
    for scale in LOAD_STEP_SCALES:
        try:
            results = spice.run(LOAD_DECK, part, {"step_scale": scale})
            break
        except spice.BenchError:
            log = part / Path(LOAD_DECK).with_suffix(".log").name
            if scale == LOAD_STEP_SCALES[-1] or "timestep too small" not in log.read_text().lower():
                raise
    count = len(LOAD_PROGRAMS)
    cycles = spice.need(results, *[f"latency_{index}" for index in range(count)])
    edges = spice.need(results, *[f"load_edge_{index}" for index in range(count)])
    period = 1 / LOAD_CLOCK_HZ
    for index, edge in enumerate(edges):
        if abs(edge / period - (LOAD_FIRST_CYCLES + LOAD_SPACING_CYCLES * index)) > 1:
            raise spice.BenchError(f"reload {index} read at {edge:.4g} s, outside its own slot")
    # M + 3 or M + 4 counter edges, the synchroniser and reload included
    for divisor, value in zip(LOAD_PROGRAMS, cycles):
        if not divisor + 4 <= value <= divisor + 20:
            raise spice.BenchError(f"divider load latency at N = {divisor} out of range: {value:.2f} cycles")
    return dict(zip(LOAD_PROGRAMS, cycles))


# MEASURE

def characterise(folder, corner):
    cells = (folder / "cells.spice").read_text()
    for cell in ("pll_pfd", "pll_cp", "pll_lf", "pll_bias", "pll_vco", "pll_div", "pll_outbuf"):
        if f".subckt {cell} " not in cells:
            raise spice.BenchError(f"cell {cell} is missing from the netlist")
    resistor, c1, c2 = filter_values(cells, corner)
    c2 += (RING_INPUT_F + VCTRL_WIRE_F) * corner["cscale"]
    codes = sorted(set(PUMP_CODES.values()))
    lock_code = PUMP_CODES[max(DIVISORS)]

    # every job is one ngspice run, so the pool's size bounds the runs at once
    with ThreadPoolExecutor(PARALLEL) as pool:
        halves = [pool.submit(ring_run, folder, f"ring_codes_{first}_{last}", first, last)
                  for first, last in HALVES]
        currents = {code: pool.submit(pump.pump_currents, folder, code) for code in codes}
        # the pump bench's offset search: the feedback skew that nulls the net charge a period
        offset = pool.submit(pump.offset_search, folder, cells, lock_code, 0, (c1, c2))
        latency = pool.submit(load_latency, folder)
        start = pool.submit(startup.bias_start, folder)
        opening = pool.submit(startup.ring_release, folder)

        results = {}
        for half in halves:
            results.update(half.result())
        centre, vmid = ring_centre(results)
        latency = latency.result()
        groups = lock_bands(centre, latency[max(DIVISORS)] - max(DIVISORS))
        # lock curves bypassed, as the centre row; the plant adds the bias filter's opening
        parts = [pool.submit(ring_run, folder, f"ring_lock_{index}", 1, 0, group, 1, 1.15 / centre[group[0]])
                 for index, group in enumerate(groups)]
        locks = {}
        for part in parts:
            locks.update(part.result())
        table = {}
        for code, future in currents.items():
            ups, downs, _ = future.result()
            table[code] = (np.array([0.2, corner["vdd"] / 2, corner["vdd"] - 0.2]), ups, downs)
        offset = offset.result()[0]
        start = start.result()
        opening = opening.result()

    controls, frequencies = ring_curves(groups, locks)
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
        bypass_step=opening["step"], bypass_drift=opening["drift"], notes={"corner": corner["name"]})


def main():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    blocks = characterise(folder, corner)
    (folder / "blocks.json").write_text(blocks.to_json())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("block_cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    spice.figure("static_offset_ps", blocks.static_offset_s * 1e12)
    spice.figure("load_latency_cycles", blocks.latency(max(DIVISORS)))
    spice.figure("bias_start_ns", blocks.bias_start_s * 1e9)
    spice.figure("bypass_step_pct", blocks.bypass_step * 100)
    spice.figure("bypass_drift_pct", blocks.bypass_drift * 100)
    spice.figure("vmid_v", blocks.vmid)
    try:
        figures = model.evaluate(blocks)
    except ValueError as error:
        raise spice.BenchError(f"model: {error}") from error
    for name, value in figures.items():
        spice.figure(name, value)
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
        estimates, _ = jitter.estimate(target, corner, blocks, band, PUMP_CODES[divisor], control)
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
