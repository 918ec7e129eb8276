import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lomswallowpll import spice
from lomswallowpll.spur import SpurError, read_waveform, spur
from lomswallowpll.startup import bias_start

LOCK_DECK = "benches/pump.sp"
RING_DECK = "benches/pump_ring.sp"
CURRENT_DECK = "benches/pump_current.sp"
PRESET_DECK = "benches/pump_preset.sp"

REFERENCE = 250e6
DIVISORS = (16, 20, 24)
SEEDS = range(1, 11)
MISMATCH_CELLS = ("pll_pfd", "pll_cp", "pll_lf", "pll_bias")
SIGMA_VT = 0.030  # V for one fin
LOCK_PERIODS = 4
# the first pass reads only the net charge, from the two periods after the pump settles
LOCK_STOP = "35n"
OFFSET_STOP = "27n"
OFFSET_PERIODS = 2
OFFSET_TOLERANCE = 4e-12
KV_STEP = 0.03  # V each side of vmid
FILTER_C1 = 8e-12
FILTER_C2 = 180e-15
LSB = 2.5e-6
PARALLEL = 2

# pump code for each N: icp = 2 pi x 8.2 MHz x N / (8 kOhm x Kv) with Kv/f near 0.23 /V,
# so one code serves every N; 8.2 MHz crossover gives about 11.5 MHz closed-loop bandwidth
CODES = {16: 44, 20: 44, 24: 44}

# ring control input: 1.2 fF by AC analysis of its starve pair at tt, ss and ff
RING_INPUT = 1.2e-15


def bits(code, prefix):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(6)}


def with_mismatch(text, seed):
    """Cells netlist with a fixed-seed threshold offset on every device of the pump's cells."""
    generator = numpy.random.default_rng(seed)
    out = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell in MISMATCH_CELLS and words and words[0][0] in "Nn":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise spice.BenchError(f"device without nfin in {cell}: {line}")
            sigma = SIGMA_VT / math.sqrt(int(fins.group(1)))
            line = f"{line} delvtrand={generator.normal(0, sigma):.6g}"
        out.append(line)
    return "\n".join(out) + "\n"


def subfolder(folder, name, cells=None):
    target = Path(folder) / name
    target.mkdir(exist_ok=True)
    for item in ("header.spice", ".spiceinit"):
        shutil.copyfile(Path(folder) / item, target / item)
    (target / "cells.spice").write_text(cells if cells is not None else (Path(folder) / "cells.spice").read_text())
    return target


# RING GAIN

def ring_frequency(folder, name, band, control):
    target = subfolder(folder, name)
    results = spice.run(RING_DECK, target, {"vctrl": f"{control:.6g}", **bits(band, "b")})
    (frequency,) = spice.need(results, "frequency")
    if frequency <= 0:
        raise spice.BenchError(f"ring at band {band}, {control:.3f} V: no oscillation")
    return frequency


def ring_gains(folder, corner, pool):
    """Lock band and Kv (Hz/V) around vdd/2 for each N; the band from 1/f linear in the code."""
    middle = corner["vdd"] / 2
    fast, slow = pool.map(lambda band: ring_frequency(folder, f"ring_band{band}", band, middle), (0, 63))
    gains = {}
    jobs = []
    for divisor in DIVISORS:
        target = divisor * REFERENCE
        share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
        band = int(min(63, max(0, round(63 * share))))
        for sign in (-1, 1):
            jobs.append((divisor, band, sign))
    frequencies = list(pool.map(
        lambda job: ring_frequency(folder, f"ring_n{job[0]}_{'low' if job[2] < 0 else 'high'}", job[1],
                                   middle + job[2] * KV_STEP), jobs))
    for index, divisor in enumerate(DIVISORS):
        low, high = frequencies[2 * index], frequencies[2 * index + 1]
        band = jobs[2 * index][1]
        gains[divisor] = (band, (high - low) / (2 * KV_STEP), (high + low) / 2)
    return gains


# PUMP CURRENT

def pump_currents(folder, code):
    target = subfolder(folder, f"current_{code}")
    results = spice.run(CURRENT_DECK, target, bits(code, "i"), name=f"current_{code}.sp")
    names = [f"{kind}_{index}" for index in range(7) for kind in ("up", "down", "control")]
    spice.need(results, *names)
    ups = numpy.array([results[f"up_{index}"] for index in range(7)])
    downs = numpy.array([results[f"down_{index}"] for index in range(7)])
    if min(ups.min(), downs.min()) <= 0:
        raise spice.BenchError(f"code {code}: pump current not positive: up {ups}, down {downs}")
    mismatch = 200 * (ups - downs) / (ups + downs)
    return ups, downs, mismatch


# LOCK

def lock_run(folder, code, seed, skew=0.0, first=False, suffix="_offset"):
    """One lock transient; the waveform depends on N only through the code."""
    name = f"lock_code{code}_seed{seed}" + ("" if first else suffix)
    cells = (Path(folder) / "cells.spice").read_text()
    target = subfolder(folder, name, with_mismatch(cells, seed) if seed else cells)
    params = {**bits(code, "i"), "skew": f"{skew:.4g}", "cring": f"{RING_INPUT:.4g}*cscale"}
    params["cring"] = "{" + params["cring"] + "}"
    deck = Path(spice.ROOT) / LOCK_DECK
    if first:
        text = deck.read_text()
        if f"tran 1p {LOCK_STOP}" not in text:
            raise spice.BenchError(f"{LOCK_DECK}: no tran to {LOCK_STOP}")
        deck = target / f"source_{name}.sp"
        deck.write_text(text.replace(f"tran 1p {LOCK_STOP}", f"tran 1p {OFFSET_STOP}"))
    results = spice.run(deck, target, params, name=f"{name}.sp")
    spice.need(results, "vmid", "power")
    (target / "power.txt").write_text(f"{results['power']}\n")
    return target


def net_charge(target, capacitance, periods=LOCK_PERIODS):
    """Charge a reference period left on the filter over the last periods."""
    time, value = read_waveform(target / "vctrl.txt")
    span = periods / REFERENCE
    slope = (value[-1] - numpy.interp(time[-1] - span, time, value)) / span
    return capacitance * slope / REFERENCE


def pulse_width(target):
    """Mean width (s) of the last up and down pulses, at half supply."""
    data = numpy.loadtxt(target / "pulses.txt")
    time = data[:, 0]
    widths = []
    for column in (1, 3):
        value = data[:, column]
        half = value.max() / 2
        above = value > half
        rises = numpy.nonzero(~above[:-1] & above[1:])[0]
        falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
        if len(rises) < 3 or len(falls) < 3:
            raise spice.BenchError(f"{target.name}: fewer than three pump pulses")
        edge = lambda index: time[index] + (half - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        rise = edge(rises[-2])
        fall = edge(falls[falls > rises[-2]][0])
        widths.append(fall - rise)
    return widths


def measure():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    cells = (folder / "cells.spice").read_text()
    for cell in ("pll_pfd", "pll_cp", "pll_lf", "pll_bias", "pll_vco"):
        if f".subckt {cell} " not in cells:
            raise spice.BenchError(f"cell {cell} is missing from the netlist")

    with ThreadPoolExecutor(PARALLEL) as pool:
        locks = {(code, seed): pool.submit(lock_run, folder, code, seed, 0.0, True)
                 for code in sorted(set(CODES.values())) for seed in (0, *SEEDS)}
        gains = ring_gains(folder, corner, pool)
        codes = sorted({12, 63, *CODES.values()})
        currents = dict(zip(codes, pool.map(lambda code: pump_currents(folder, code), codes)))
        preset = pool.submit(lambda: spice.run(PRESET_DECK, subfolder(folder, "preset"),
                                               {"cring": "{" + f"{RING_INPUT:.4g}*cscale" + "}"}))
        start = pool.submit(bias_start, folder)
        locks = {key: future.result() for key, future in locks.items()}

        # STATIC OFFSET
        # feedback moved by the offset that nulls the net charge, as the loop would hold it
        capacitance = (FILTER_C1 + FILTER_C2 + RING_INPUT) * corner["cscale"]
        skews = {}
        charges = {}
        for (code, seed), target in locks.items():
            ups, downs, _ = currents[code]
            charges[(code, seed)] = net_charge(target, capacitance, OFFSET_PERIODS)
            skews[(code, seed)] = -charges[(code, seed)] / ((ups[3] + downs[3]) / 2)
        locks = {key: pool.submit(lock_run, folder, key[0], key[1], skews[key]) for key in locks}
        locks = {key: future.result() for key, future in locks.items()}
        # net charge is not linear in the offset near the reset overlap: a secant step where the
        # first estimate leaves more than OFFSET_TOLERANCE
        again = {}
        for (code, seed), target in locks.items():
            ups, downs, _ = currents[code]
            charge = net_charge(target, capacitance)
            if abs(charge) / ((ups[3] + downs[3]) / 2) > OFFSET_TOLERANCE:
                first = charges[(code, seed)]
                if charge == first:
                    raise spice.BenchError(f"seed {seed}: net charge does not change with the offset")
                again[(code, seed)] = skews[(code, seed)] - charge * skews[(code, seed)] / (charge - first)
        for key, skew in again.items():
            skews[key] = skew
        retried = {key: pool.submit(lock_run, folder, key[0], key[1], skews[key], False, "_secant") for key in again}
        locks.update({key: future.result() for key, future in retried.items()})
        preset = preset.result()
        start = start.result()

    # RING GAIN
    for divisor, (band, gain, frequency) in gains.items():
        spice.figure(f"band_n{divisor}", band)
        spice.figure(f"kv_n{divisor}_ghz_per_v", gain / 1e9)
        spice.figure(f"f_n{divisor}_ghz", frequency / 1e9)
        if gain <= 0:
            raise spice.BenchError(f"ring gain not positive at N = {divisor}")

    # PUMP CURRENT
    worst_mismatch = 0.0
    for code, (ups, downs, mismatch) in currents.items():
        spice.figure(f"icp_{code}_ua", 1e6 * (ups[3] + downs[3]) / 2)
        if code in CODES.values():
            worst_mismatch = max(worst_mismatch, float(numpy.abs(mismatch).max()))
        spice.figure(f"cp_mismatch_{code}_pct", float(numpy.abs(mismatch).max()))
    spice.figure("icp_min_ua", 1e6 * min(currents[12][0][3], currents[12][1][3]))
    spice.figure("icp_max_ua", 1e6 * max(currents[63][0][3], currents[63][1][3]))
    spice.figure("cp_mismatch_pct", worst_mismatch)

    # PRESET
    (tau, final, vmid) = spice.need(preset, "preset_tau", "preset_final", "preset_vmid")
    if tau <= 0:
        raise spice.BenchError(f"preset time constant not positive: {tau}")
    spice.figure("preset_tau_ns", tau * 1e9)
    spice.figure("vmid_preset_v", vmid)

    # BIAS START-UP
    spice.figure("bias_start_ns", start * 1e9)

    # SPUR AND STATIC OFFSET
    worst = None
    offsets = []
    widths = []
    runs = [(divisor, seed, locks[(CODES[divisor], seed)]) for divisor in DIVISORS for seed in (0, *SEEDS)]
    for divisor, seed, target in runs:
        band, gain, _ = gains[divisor]
        time, value = read_waveform(target / "vctrl.txt")
        keep = time >= time[-1] - LOCK_PERIODS / REFERENCE - 1e-12
        try:
            result = spur(time[keep], value[keep], REFERENCE, gain, LOCK_PERIODS)
        except SpurError as error:
            raise spice.BenchError(f"{target.name}: {error}") from error
        if worst is None or result["sum_dbc"] > worst[0]["sum_dbc"]:
            worst = (result, divisor, seed)
        ups, downs, _ = currents[CODES[divisor]]
        current = (ups[3] + downs[3]) / 2
        offsets.append(skews[(CODES[divisor], seed)] - net_charge(target, capacitance) / current)
        if seed == 0 and divisor == DIVISORS[0]:
            widths.extend(pulse_width(target))
            spice.figure("power_mw", 1e3 * float((target / "power.txt").read_text()))
        if seed == 0:
            spice.figure(f"spur_n{divisor}_nominal_dbc", result["sum_dbc"])
    result, divisor, seed = worst
    spice.figure("spur_dbc", result["sum_dbc"])
    spice.figure("spur_fundamental_dbc", result["fundamental_dbc"])
    spice.figure("spur_worst_n", divisor)
    spice.figure("spur_worst_seed", seed)
    spice.figure("pfd_reset_ps", 1e12 * max(widths))
    spice.figure("pfd_reset_min_ps", 1e12 * min(widths))
    spice.figure("offset_secant_runs", len(again))
    spice.figure("static_offset_ps", 1e12 * offsets[0])
    spice.figure("static_offset_worst_ps", 1e12 * max(offsets, key=abs))


if __name__ == "__main__":
    spice.main_guard(measure)
