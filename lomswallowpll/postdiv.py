"""Post-divider bench: each ratio at the ring's fastest frequency with its count of output edges,
one post change and one bypass change, and the duty at the end of the clock-tree stub."""

import argparse
import resource
from pathlib import Path

import numpy as np

from lomswallowpll import spice
from lomswallowpll.loop import crossings, read_waveforms, stub_figures
from lomswallowpll.spice import BenchError

DECK = "benches/postdiv.sp"
COLUMNS = ("ring", "ref_in", "post_out", "stub_end", "held")
# the ring's fastest frequency with the divider, band 0 and vctrl at vdd (divider bench, CI run at
# 9451d62, schematic): 8.37, 7.17 and 9.35 GHz; the bench runs a step above each
RING_FASTEST_HZ = {"tt": 8.4e9, "ss": 7.2e9, "ff": 9.4e9}
# four times the chip's 250 MHz, so that the bypass's two-flop waits fit the run; the bypass path's
# flip-flops are static and its gate the same at any rate
REFERENCE_HZ = 1e9
STEPS_PER_CYCLE = 50
INTEGRATION = ("method=trap reltol=1e-3", "method=gear reltol=1e-3")
# TIMELINE
# pd clears the ring enables; the bypass enable, which pd leaves alone, drops on ref_in's falling
# edges, the first just after pd falls
PD_S = 0.3e-9
REFERENCE_FALL_S = 0.35e-9
# cycles of each clock counted, and the changes' phases in ring cycles past a ring rise
COUNTED = {1: 8, 2: 4, 4: 3}
POST_PHASE = 0.3
BYPASS_PHASE = 0.6
# an enable turns off within two falling edges of its clock and on within two of its own, and a
# flip-flop's delay: a window opens three cycles of each after a change
SETTLE_OLD = 2
SETTLE_NEW = 3
# widths come from crossings interpolated between points 50 a ring cycle: whole pulses of one clock
# read up to 0.15 ps apart, and the last whole pulse before a change 0.11 ps under the steady ones
# (tt, 8.4 GHz), so a pulse within this of a clock's shortest steady pulse is whole; a runt is tens
# of ps short
WIDTH_RESOLUTION_S = 0.5e-12


def on_grid(moment, period, phase):
    """The first time after moment that lies phase cycles past a ring rise."""
    return (np.floor(moment / period) + 1 + phase) * period


def timeline(ring_hz, reference_hz=REFERENCE_HZ, post_phase=POST_PHASE, bypass_phase=BYPASS_PHASE):
    """Change times and counting windows of one run: /1 from pd, /2 by post0, /4 by post1, then
    ref_in by bypass. Times are in seconds from the start."""
    period = 1 / ring_hz
    reference = 1 / reference_hz
    # the bypass enable is off after the second reference fall past pd
    start1 = REFERENCE_FALL_S + reference + SETTLE_NEW * period
    post0 = on_grid(start1 + COUNTED[1] * period, period, post_phase)
    start2 = post0 + SETTLE_OLD * period + SETTLE_NEW * 2 * period
    post1 = on_grid(start2 + COUNTED[2] * 2 * period, period, post_phase)
    start4 = post1 + SETTLE_OLD * 2 * period + SETTLE_NEW * 4 * period
    bypass = on_grid(start4 + COUNTED[4] * 4 * period, period, bypass_phase)
    # the ring enables are off two quarter cycles and a gate's delay later (three cycles allowed);
    # the bypass enable is on two reference falls after that, and its first whole high time starts
    # at the rise after it
    idle = bypass + (SETTLE_OLD + 1) * 4 * period
    falls = REFERENCE_FALL_S + reference * np.arange(0, 100)
    second = falls[falls > idle][1]
    start_reference = second + 0.5 * reference
    stop = start_reference + 2.5 * reference
    return {
        "pd": PD_S, "post0": post0, "post1": post1, "bypass": bypass, "stop": stop,
        "windows": [(1, start1, post0), (2, start2, post1), (4, start4, bypass),
                    ("reference", start_reference, stop)],
        "changes": [("pd", PD_S, None, 1), ("post", post0, 1, 2), ("post", post1, 2, 4),
                    ("bypass", bypass, 4, "reference")],
    }


def deck_params(plan, ring_hz, reference_hz=REFERENCE_HZ):
    return {
        "fring": f"{ring_hz:.6g}", "tring": 0, "fref": f"{reference_hz:.6g}",
        "tref": f"{REFERENCE_FALL_S:.6g}", "tpd": f"{plan['pd']:.6g}", "tpost0": f"{plan['post0']:.6g}",
        "tpost1": f"{plan['post1']:.6g}", "tbypass": f"{plan['bypass']:.6g}", "tstop": f"{plan['stop']:.6g}",
        "tmax": f"{1 / (STEPS_PER_CYCLE * ring_hz):.4g}",
    }


def run(folder, ring_hz, plan, name="postdiv.sp"):
    """One run, with gear where trap's step collapses; returns the waveforms."""
    folder = Path(folder)
    for index, options in enumerate(INTEGRATION):
        (folder / "integration.spice").write_text(f".options {options}\n")
        deck_name = name if index == 0 else name.replace(".sp", "_gear.sp")
        try:
            spice.run(DECK, folder, deck_params(plan, ring_hz), name=deck_name)
            return read_waveforms(folder / "postdiv.txt", COLUMNS)
        except BenchError as error:
            log = (folder / deck_name).with_suffix(".log")
            if not (spice.stalled(log) or spice.STALL_TEXT in str(error).lower()) or index == len(INTEGRATION) - 1:
                raise
            print(f"{deck_name}: time step too small with {options}; rerun with {INTEGRATION[index + 1]}")
    raise BenchError("no integration setting ran")


# MEASURES

def pulses(times, values, level):
    """(start, end, level) of every whole high (1) and low (0) time between two crossings."""
    rises = crossings(times, values, level, 1)
    falls = crossings(times, values, level, -1)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    found = []
    for (start, kind), (end, following) in zip(edges[:-1], edges[1:]):
        if kind == following:
            raise BenchError(f"two edges of one sense at {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        found.append((start, end, kind))
    return found


def window_counts(out_rises, source_rises, ratio, start, stop):
    """Miscounts in one window: intervals between the output's rises that do not hold ratio source
    rises, and a window with fewer than two output rises counts one."""
    inside = out_rises[(out_rises >= start) & (out_rises <= stop)]
    if len(inside) < 2:
        return 1, []
    counts = [int(np.sum((source_rises > a) & (source_rises <= b))) for a, b in zip(inside[:-1], inside[1:])]
    return sum(count != ratio for count in counts), counts


def shorter_half(widths):
    """A clock's shorter half-period at the output: its shortest steady high or low time."""
    if len(widths) == 0:
        raise BenchError("a steady window holds no whole pulse")
    return float(min(widths))


def measure(waves, corner, plan):
    """Miscounts, the pulse ratio of the changes and the duty error at the stub of each ratio."""
    times = waves["time"]
    level = corner["vdd"] / 2
    ring_rises = crossings(times, waves["ring"], level, 1)
    reference_rises = crossings(times, waves["ref_in"], level, 1)
    out = waves["post_out"]
    if out.max() - out.min() < 0.8 * corner["vdd"]:
        raise BenchError("the post-divider's output does not swing")
    out_rises = crossings(times, out, level, 1)
    found = pulses(times, out, level)
    miscounts = 0
    halves = {}
    counts = {}
    duty = 0.0
    for source, start, stop in plan["windows"]:
        rises = reference_rises if source == "reference" else ring_rises
        ratio = 1 if source == "reference" else source
        missed, counts[source] = window_counts(out_rises, rises, ratio, start, stop)
        miscounts += missed
        steady = [end - begin for begin, end, _ in found if begin >= start and end <= stop]
        halves[source] = shorter_half(steady)
        stub = (times >= start) & (times <= stop)
        duty = max(duty, stub_figures(times[stub], waves["stub_end"][stub])["duty_error_pct"])
    ratios = []
    for _, moment, old, new in plan["changes"]:
        if old is None:
            continue
        # from the last steady window of the old clock to the first of the new
        before = [w for w in plan["windows"] if w[0] == old][0]
        after = [w for w in plan["windows"] if w[0] == new][0]
        widths = [end - begin for begin, end, _ in found if end > before[2] - 0.0 and begin < after[1]]
        if not widths:
            raise BenchError(f"no whole pulse around the change at {moment * 1e9:.3f} ns")
        allowed = min(halves[old], halves[new]) - WIDTH_RESOLUTION_S
        ratios.append(min(widths) / allowed)
    return {"miscounts": miscounts, "pulse_ratio": min(ratios), "duty_error_pct": duty,
            "counts": counts, "halves": halves, "change_ratios": ratios}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    corner = spice.corner()
    if corner["name"] not in RING_FASTEST_HZ:
        raise BenchError(f"no ring frequency for corner {corner['name']}")
    ring_hz = RING_FASTEST_HZ[corner["name"]]
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    plan = timeline(ring_hz)
    waves = run(folder, ring_hz, plan)
    found = measure(waves, corner, plan)
    print(f"ring at {ring_hz / 1e9:.2f} GHz, reference at {REFERENCE_HZ / 1e9:.2f} GHz; source rises "
          f"between output rises: {found['counts']}; shorter half-periods at the output (ps): "
          + ", ".join(f"{key} {value * 1e12:.1f}" for key, value in found["halves"].items()))
    spice.figure("ring_ghz", ring_hz / 1e9)
    spice.figure("miscounts", found["miscounts"])
    spice.figure("pulse_ratio", found["pulse_ratio"])
    spice.figure("duty_error_pct", found["duty_error_pct"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
