import argparse
import resource
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lomswallowpll import spice

FREQUENCIES_GHZ = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.2)
PROGRAMS = tuple(range(16, 25))
CEILING_PROGRAMS = (16, 24)
PERIODS_EACH = 2
WARM_STATES = 3  # N = 16 while the counters leave their power-up state
WARM_PERIODS = 2
LOAD_GHZ = 6.0
LOAD_PROGRAM = 21
LOAD_WIDTH = 4e-9
POWER_GHZ = 6.0
RING_FLOOR_GHZ = 6.0  # sizes the ring run; the ring's band 0 must exceed 6 GHz
STEPS_PER_CYCLE = 50
STEP_RETRIES = (1.0, 0.7)
LEAD_CYCLES = 30  # the counters' power-up state can hold the first reload up to 28 cycles


class MeasureError(spice.BenchError):
    pass


# PROGRAM SEQUENCE

def program_bits(ratio):
    """Bits (m0, m1, m2, a0, a1) of N = 4M + A."""
    modulus, swallow = divmod(ratio, 4)
    if not 4 <= modulus <= 6:
        raise ValueError(f"N = {ratio} is outside 16 to 27")
    return (modulus & 1, modulus >> 1 & 1, modulus >> 2 & 1, swallow & 1, swallow >> 1 & 1)


def ratio_of_bits(m0, m1, m2, a0, a1):
    return 4 * (m0 + 2 * m1 + 4 * m2) + a0 + 2 * a1


def state_file(ratios):
    """d_state table that steps through ratios, one state per divider period, holding the last."""
    lines = ["* one state per divider period"]
    for index, ratio in enumerate(ratios):
        outputs = " ".join(f"{bit}s" for bit in program_bits(ratio))
        following = min(index + 1, len(ratios) - 1)
        lines.append(f"{index} {outputs} 0 -> {following}")
    return "\n".join(lines) + "\n"


def schedule(programs, extra=None):
    ratios = [programs[0]] * WARM_STATES
    for ratio in programs:
        ratios += [ratio] * (PERIODS_EACH + (1 if ratio == extra else 0))
    return ratios


# WAVEFORM MEASURES

def rising_edges(time, values, threshold):
    """Interpolated times where values rise through threshold."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, values, moment, vdd):
    """Logic level of a slow program input at a moment; fails if it is mid-swing."""
    value = float(np.interp(moment, time, values))
    if 0.3 * vdd < value < 0.7 * vdd:
        raise MeasureError(f"program input mid-swing ({value:.3f} V) at {moment:.4g} s")
    return int(value > vdd / 2)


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
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def wave(waves, name):
    if name not in waves:
        raise MeasureError(f"waveform {name} missing")
    return waves[name]


def count_periods(waves, vdd, programs, warm_periods=WARM_PERIODS, load_at=None):
    """Input edges between div_out rising edges, checked against the program read at each edge.

    Returns a dict with the periods as (start, edges, expected), the number of wrong and
    missing periods, and for a run with a reload, the counter-clock edges from the pulse to
    the next div_out edge and the modulus M then.
    """
    time = wave(waves, "time")
    threshold = vdd / 2
    clock = rising_edges(time, wave(waves, "v(clk)"), threshold)
    divided = rising_edges(time, wave(waves, "v(div_out)"), threshold)
    if len(clock) < 2 or len(divided) < 2:
        raise MeasureError("no div_out or clock edges found")
    bits = [wave(waves, f"v({name})") for name in ("m0", "m1", "m2", "a0", "a1")]

    periods = []
    skipped = None
    for start, end in zip(divided[warm_periods:-1], divided[warm_periods + 1:]):
        if load_at is not None and start < load_at <= end:
            skipped = (start, end)
            continue
        expected = ratio_of_bits(*(level_at(time, values, start, vdd) for values in bits))
        edges = int(np.count_nonzero((clock > start) & (clock <= end)))
        periods.append((start, edges, expected))

    wrong = sum(1 for _, edges, expected in periods if edges != expected)
    seen = {ratio: 0 for ratio in programs}
    for _, _, expected in periods:
        if expected in seen:
            seen[expected] += 1
    missing = sum(max(0, PERIODS_EACH - count) for count in seen.values())
    result = {"periods": periods, "wrong": wrong, "missing": missing, "clock_edges": clock,
              "divided_edges": divided}

    if load_at is not None:
        if skipped is None:
            raise MeasureError("the reload pulse fell outside the measured periods")
        counter_clock = rising_edges(time, wave(waves, "v(xdivider.count_clock)"), threshold)
        following = counter_clock[counter_clock > load_at]
        if len(following) < 5:
            raise MeasureError("too few counter edges after the reload pulse")
        # an edge of the old count can still come out up to the fourth counter edge
        settle = following[3] + 0.25 * (following[4] - following[3])
        after = divided[divided > settle]
        if len(after) == 0:
            raise MeasureError("no div_out edge after the reload pulse")
        counter_edges = int(np.count_nonzero((counter_clock > load_at) & (counter_clock <= after[0])))
        modulus = ratio_of_bits(*(level_at(time, values, load_at, vdd) for values in bits[:3]), 0, 0) // 4
        result["load_counter_edges"] = counter_edges
        result["load_modulus"] = modulus
        result["load_input_edges"] = int(np.count_nonzero((clock > load_at) & (clock <= after[0])))
    return result


def load_restarts(counter_edges, modulus):
    """Two synchroniser edges, the reload edge and M counts to div_out; one more if the
    pulse missed the first edge's setup window."""
    return counter_edges in (modulus + 3, modulus + 4)


def average_power(waves, vdd, start):
    time = wave(waves, "time")
    current = wave(waves, "i(vdivider)")
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise MeasureError("power window is empty")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(current[window], time[window])) / span * vdd


# RUNS

def run_with_retries(deck, folder, params):
    """Run a deck; a time step that collapses is retried once with shorter steps."""
    for attempt, scale in enumerate(STEP_RETRIES):
        shorter = dict(params, tstep=params["tstep"] * scale, tmax=params["tmax"] * scale)
        try:
            return spice.run(deck, folder, shorter)
        except spice.BenchError:
            log = folder / Path(deck).with_suffix(".log").name
            stalled = log.exists() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt == len(STEP_RETRIES) - 1:
                raise
            retry = STEP_RETRIES[attempt + 1]
            print(f"{folder.name}: step stalled, retrying at {retry * 100:.0f}% step", file=sys.stderr)


def fixed_run(base, corner, ghz):
    period = 1e-9 / ghz
    extra = LOAD_PROGRAM if ghz == LOAD_GHZ else None
    ratios = schedule(PROGRAMS, extra)
    cycles = LEAD_CYCLES + sum(ratios) + ratios[-1] + 10
    load_at = 1.0  # beyond the run
    if extra is not None:
        before = sum(ratios[:ratios.index(LOAD_PROGRAM)])
        load_at = (LEAD_CYCLES + before + 0.5 * LOAD_PROGRAM + 0.37) * period
    folder = spice.prepare(base / f"divider_{ghz:g}ghz", include_top=False)
    (folder / "divider_sequence.txt").write_text(state_file(ratios))
    step = period / STEPS_PER_CYCLE
    params = {"period": period, "tstep": step, "tmax": step,
              "tstop": cycles * period, "load_at": load_at, "load_width": LOAD_WIDTH}
    spice.need(run_with_retries(spice.ROOT / "benches" / "divider.sp", folder, params), "points")
    waves = read_waves(folder / "divider_waves.txt")
    result = count_periods(waves, corner["vdd"], PROGRAMS, load_at=load_at if extra else None)
    if ghz == POWER_GHZ:
        result["power_w"] = average_power(waves, corner["vdd"], result["divided_edges"][WARM_PERIODS])
    return ghz, result


def ceiling_run(base, corner):
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text().lower()
    for cell in ("pll_vco", "pll_bias"):
        if f".subckt {cell} " not in netlist:
            raise spice.BenchError(f"cell {cell} is missing from the netlist; the ring ceiling run needs it")
    ratios = schedule(CEILING_PROGRAMS)
    cycles = LEAD_CYCLES + sum(ratios) + ratios[-1] + 10
    period = 1e-9 / RING_FLOOR_GHZ
    folder = spice.prepare(base / "divider_ring", include_top=False)
    (folder / "divider_sequence.txt").write_text(state_file(ratios))
    params = {"tstep": 2e-12, "tmax": 2e-12, "tstop": 2e-9 + cycles * period}
    spice.need(run_with_retries(spice.ROOT / "benches" / "divider_ring.sp", folder, params), "points")
    waves = read_waves(folder / "divider_waves.txt")
    result = count_periods(waves, corner["vdd"], CEILING_PROGRAMS)
    clock = result["clock_edges"]
    settled = clock[clock >= result["divided_edges"][WARM_PERIODS]]
    if len(settled) < 20:
        raise MeasureError("too few ring edges to measure its frequency")
    result["ring_hz"] = (len(settled) - 1) / (settled[-1] - settled[0])
    return "ring", result


def main():
    parser = argparse.ArgumentParser(description="Divider bench: every N at each frequency and at the ceiling.")
    # one run at a time under signoff, which already runs eight benches at once
    parser.add_argument("--jobs", type=int, default=1, help="frequencies simulated at once")
    args = parser.parse_args()
    corner = spice.corner()
    base = Path(spice.environment("SIGNOFF_DIR"))
    jobs = [("fixed", ghz) for ghz in sorted(FREQUENCIES_GHZ)] + [("ring", None)]  # costliest first
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(ceiling_run, base, corner) if kind == "ring" else
                   pool.submit(fixed_run, base, corner, ghz) for kind, ghz in jobs]
        results = dict(future.result() for future in futures)

    miscounts = 0
    for ghz in FREQUENCIES_GHZ:
        result = results[ghz]
        bad = result["wrong"] + result["missing"]
        miscounts += bad
        print(f"{ghz:g} GHz: {len(result['periods'])} periods, {result['wrong']} wrong, "
              f"{result['missing']} missing", file=sys.stderr)
    load = results[LOAD_GHZ]
    if not load_restarts(load["load_counter_edges"], load["load_modulus"]):
        miscounts += 1
    ring = results["ring"]

    spice.figure("miscounts", miscounts)
    spice.figure("ceiling_miscounts", ring["wrong"] + ring["missing"])
    spice.figure("ceiling_ghz", ring["ring_hz"] / 1e9)
    spice.figure("div_power_mw", results[POWER_GHZ]["power_w"] * 1e3)
    spice.figure("load_latency_cycles", load["load_input_edges"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
