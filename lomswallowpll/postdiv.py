"""Post-divider bench: each ratio at the ring's fastest frequency with its count of output edges,
one post change and one bypass change, and the duty at the end of the clock-tree stub; outside CI,
the same run swept over phases and ring frequencies, and the held output on transistors."""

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
# at ff, 4.0 GHz trap and gear stopped with the time step too small at the ring source's first
# inverter, and trap with trtol 1 ran through, as in the divider bench
INTEGRATION = ("method=trap reltol=1e-3", "method=trap reltol=1e-3 trtol=1", "method=gear reltol=1e-3")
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
# widths come from crossings interpolated between points 50 a ring cycle, whose error moves with the
# step sequence: at ff (9.4 GHz) the last /1 high time before the /1 to /2 change read 52.49 ps
# against steady ones of 53.09 to 53.15 ps, and 52.78 ps like every other at 0.5 ps steps. A pulse
# within this of a clock's shortest steady pulse is whole; a runt is tens of ps short
WIDTH_RESOLUTION_S = 1e-12


def on_grid(moment, period, phase):
    """The first time after moment that lies phase cycles past a ring rise."""
    return (np.floor(moment / period) + 1 + phase) * period


def timeline(ring_hz, reference_hz=REFERENCE_HZ, post_phase=POST_PHASE, bypass_phase=BYPASS_PHASE,
             reference_fall=REFERENCE_FALL_S):
    """Change times and counting windows of one run: /1 from pd, /2 by post0, /4 by post1, then
    ref_in by bypass. Times are in seconds from the start."""
    period = 1 / ring_hz
    reference = 1 / reference_hz
    # the bypass enable is off after the second reference fall past pd
    start1 = reference_fall + reference + SETTLE_NEW * period
    post0 = on_grid(start1 + COUNTED[1] * period, period, post_phase)
    start2 = post0 + SETTLE_OLD * period + SETTLE_NEW * 2 * period
    post1 = on_grid(start2 + COUNTED[2] * 2 * period, period, post_phase)
    start4 = post1 + SETTLE_OLD * 2 * period + SETTLE_NEW * 4 * period
    bypass = on_grid(start4 + COUNTED[4] * 4 * period, period, bypass_phase)
    # the ring enables are off two quarter cycles and a gate's delay later (three cycles allowed);
    # the bypass enable is on two reference falls after that, and its first whole high time starts
    # at the rise after it
    idle = bypass + (SETTLE_OLD + 1) * 4 * period
    falls = reference_fall + reference * np.arange(0, 100)
    second = falls[falls > idle][1]
    start_reference = second + 0.5 * reference
    stop = start_reference + 2.5 * reference
    return {
        "pd": PD_S, "reference_fall": reference_fall, "post0": post0, "post1": post1, "bypass": bypass, "stop": stop,
        "windows": [(1, start1, post0), (2, start2, post1), (4, start4, bypass),
                    ("reference", start_reference, stop)],
        "changes": [("pd", PD_S, None, 1), ("post", post0, 1, 2), ("post", post1, 2, 4),
                    ("bypass", bypass, 4, "reference")],
    }


def deck_params(plan, ring_hz, reference_hz=REFERENCE_HZ, step_hz=None):
    return {
        "fring": f"{ring_hz:.6g}", "tring": 0, "fref": f"{reference_hz:.6g}",
        "tref": f"{plan['reference_fall']:.6g}", "tpd": f"{plan['pd']:.6g}", "tpost0": f"{plan['post0']:.6g}",
        "tpost1": f"{plan['post1']:.6g}", "tbypass": f"{plan['bypass']:.6g}", "tstop": f"{plan['stop']:.6g}",
        "tmax": f"{1 / (STEPS_PER_CYCLE * max(ring_hz, step_hz or ring_hz)):.4g}",
    }


def run(folder, ring_hz, plan, name="postdiv.sp", step_hz=None):
    """One run, with gear where trap's step collapses; returns the waveforms."""
    folder = Path(folder)
    for index, options in enumerate(INTEGRATION):
        (folder / "integration.spice").write_text(f".options {options}\n")
        deck_name = name if index == 0 else name.replace(".sp", f"_retry{index}.sp")
        try:
            spice.run(DECK, folder, deck_params(plan, ring_hz, step_hz=step_hz), name=deck_name)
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
    raw = []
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
        raw.append(min(widths) / min(halves[old], halves[new]))
    return {"miscounts": miscounts, "pulse_ratio": min(ratios), "duty_error_pct": duty,
            "counts": counts, "halves": halves, "change_ratios": ratios, "raw_ratios": raw}


# SWEEP (make postdiv-sweep)
# each run moves the post changes by a quarter ring cycle, the bypass change by half a ring cycle
# and the reference by an eighth of its period, so that eight runs cover both phases of /2 at the
# /2 to /4 change, every quarter of /4 at the bypass change and the reference's whole period
SWEEP_RUNS = 8
SWEEP_LOW_HZ = 4.0e9


# every run at the fastest frequency's step: at ff, 4.0 GHz runs at 50 points a cycle stopped with
# the time step too small at the ring source's first inverter with trap, trap at trtol 1 and gear
SWEEP_FREQUENCIES = ("low", "high", "both")


def sweep(folder, corner, frequencies="both"):
    """Every sweep run at 4.0 GHz, at the ring's fastest or both; returns the worst figures."""
    worst = {"miscounts": 0, "pulse_ratio": np.inf, "duty_error_pct": 0.0}
    runs = 0
    fastest = RING_FASTEST_HZ[corner["name"]]
    chosen = {"low": (SWEEP_LOW_HZ,), "high": (fastest,), "both": (SWEEP_LOW_HZ, fastest)}[frequencies]
    for ring_hz in chosen:
        for index in range(SWEEP_RUNS):
            plan = timeline(ring_hz, post_phase=0.25 * index, bypass_phase=0.5 * index,
                            reference_fall=REFERENCE_FALL_S + index / (SWEEP_RUNS * REFERENCE_HZ))
            target = spice.subfolder(folder, f"sweep_{ring_hz / 1e9:.1f}_{index}")
            found = measure(run(target, ring_hz, plan, step_hz=fastest), corner, plan)
            print(f"ring {ring_hz / 1e9:.2f} GHz, run {index}: miscounts {found['miscounts']}, pulse ratio "
                  f"{found['pulse_ratio']:.4f} (changes {', '.join(f'{r:.4f}' for r in found['raw_ratios'])} "
                  f"before the width resolution), duty error {found['duty_error_pct']:.2f}%", flush=True)
            worst["miscounts"] += found["miscounts"]
            worst["pulse_ratio"] = min(worst["pulse_ratio"], found["pulse_ratio"])
            worst["duty_error_pct"] = max(worst["duty_error_pct"], found["duty_error_pct"])
            runs += 1
    worst["runs"] = runs
    return worst


# HELD OUTPUT ON TRANSISTORS (make hold-run)
HOLD_DECK = "benches/postdiv_hold.sp"
HOLD_COLUMNS = ("ring", "ref_in", "post_out", "stub_end", "held", "hold", "band0")
# bands on the ring table at vmid of the model bench at tt (e7a5aa2, schematic; the logic bench's
# tt table): N = 16 at band 34 (3.99 GHz), N = 24 at band 10 (6.04 GHz), N = 17 at band 29
# (4.27 GHz), and the search's trials toward N = 17, band 16 the fastest at 5.38 GHz
HOLD_CORNERS = ("tt",)
START_BAND = 34
STEP_BAND = 10
SEARCH_TRIALS = (32, 16, 24, 28, 30)
FINAL_BAND = 29
HOLD_REFERENCE_HZ = 250e6
HOLD_REFERENCE_EDGE_S = 1e-9
# the controller's changes come this long after its reference edge
CLOCK_TO_Q_S = 50e-12
HOLD_LATENCY_CYCLES = 3
# each band runs this long, where the controller's trials run 32 reference cycles (128 ns): the
# ring takes a band within a cycle or two, and the output either shows it or not
BAND_S = 2.5e-9
SETTLE_S = 3e-9
HOLD_STEPS_PER_CYCLE = 50
HOLD_TOP_HZ = 6.5e9


def hold_schedule():
    """Band changes and hold times: the step and the search unheld, then held."""
    reference = 1 / HOLD_REFERENCE_HZ

    def next_edge(moment):
        count = np.ceil((moment - HOLD_REFERENCE_EDGE_S) / reference)
        return HOLD_REFERENCE_EDGE_S + count * reference + CLOCK_TO_Q_S

    def step_and_search(moment):
        """The band step at moment, then the trial bands; returns the edge after the last."""
        changes.append((moment, STEP_BAND))
        moment += SETTLE_S
        for band in SEARCH_TRIALS + (FINAL_BAND,):
            changes.append((moment, band))
            moment += BAND_S
        return next_edge(moment + SETTLE_S - BAND_S)

    changes = [(0.0, START_BAND)]
    unheld = next_edge(SETTLE_S)
    restart = step_and_search(unheld)
    changes.append((restart, START_BAND))
    hold = next_edge(restart + SETTLE_S)
    held_step = hold + HOLD_LATENCY_CYCLES * reference
    release = step_and_search(held_step)
    search = (changes[2][0], restart)
    return {"changes": changes, "unheld": (unheld, restart), "unheld_search": search,
            "restart_settled": restart + 1e-9, "hold": hold, "held_step": held_step,
            "release": release, "stop": release + SETTLE_S, "final": changes[-1][0]}


def band_sources(changes, vdd_name="vdd", edge_s=20e-12):
    """PWL sources for the six band bits, each bit stepping at the band changes."""
    lines = []
    for bit in range(6):
        points = []
        level = (changes[0][1] >> bit) & 1
        points.append(f"0 {{{level}*{vdd_name}}}")
        for moment, band in changes[1:]:
            new = (band >> bit) & 1
            if new != level:
                points.append(f"{moment:.6g} {{{level}*{vdd_name}}} {moment + edge_s:.6g} {{{new}*{vdd_name}}}")
                level = new
        lines.append(f"vband{bit} band{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def hold_figures(waves, corner, schedule):
    """Shortest stub period unheld and held, the target's, whether held came before the held
    change, and the held window's shortest pulse over the steady clocks' shorter half-periods."""
    times = waves["time"]
    level = corner["vdd"] / 2
    stub_rises = crossings(times, waves["stub_end"], level, 1)
    periods = np.diff(stub_rises)
    ends = stub_rises[1:]
    # the unheld search, against the band that it ends on; the unheld step before it is to N = 24's
    # own band
    begin, end = schedule["unheld_search"]
    unheld = periods[(stub_rises[:-1] >= begin) & (ends <= end)]
    held = periods[(ends > schedule["hold"]) & (stub_rises[:-1] >= schedule["hold"] - 1e-9)]
    target = periods[ends > schedule["release"] + 1e-9]
    if len(unheld) == 0 or len(held) == 0 or len(target) == 0:
        raise BenchError("no stub period in a window of the held-output run")
    first_edge = schedule["hold"] - CLOCK_TO_Q_S + 1 / HOLD_REFERENCE_HZ
    held_in_time = float(np.interp(first_edge, times, waves["held"]) > level)
    found = pulses(times, waves["post_out"], level)
    steady_before = [e - b for b, e, _ in found if schedule["restart_settled"] <= b and e <= schedule["hold"]]
    steady_after = [e - b for b, e, _ in found if b >= schedule["release"] + 1e-9]
    around = [e - b for b, e, _ in found if e > schedule["hold"] and b < schedule["release"] + 1e-9]
    if not steady_before or not steady_after or not around:
        raise BenchError("no whole output pulse around the hold")
    quiet = [b for b, e, kind in found if kind == 1 and schedule["held_step"] - 1e-9 < b < schedule["release"]]
    goal = float(np.mean(target))
    return {
        "unheld_shortest_period_ps": float(unheld.min() * 1e12),
        "held_shortest_period_ps": float(held.min() * 1e12),
        "target_period_ps": goal * 1e12,
        "unheld_short_pct": float(100 * (1 - unheld.min() / goal)),
        "held_short_pct": float(100 * (1 - held.min() / goal)),
        "held_before_change": held_in_time,
        "held_pulse_ratio": min(around) / (min(min(steady_before), min(steady_after)) - WIDTH_RESOLUTION_S),
        "held_output_rises": len(quiet),
    }


def hold_run(folder, corner):
    schedule = hold_schedule()
    (Path(folder) / "bands.spice").write_text(band_sources(schedule["changes"]))
    params = {"fref": HOLD_REFERENCE_HZ, "tref": HOLD_REFERENCE_EDGE_S, "thold": schedule["hold"],
              "tunhold": schedule["release"], "tstop": f"{schedule['stop']:.6g}",
              "tmax": f"{1 / (HOLD_STEPS_PER_CYCLE * HOLD_TOP_HZ):.4g}"}
    spice.run(HOLD_DECK, folder, params)
    waves = read_waveforms(Path(folder) / "hold.txt", HOLD_COLUMNS)
    return hold_figures(waves, corner, schedule)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="every phase set at 4.0 GHz and the fastest")
    parser.add_argument("--sweep-frequencies", choices=SWEEP_FREQUENCIES, default="both",
                        help="the sweep at 4.0 GHz, at the ring's fastest or both")
    parser.add_argument("--hold", action="store_true", help="the held output on transistors")
    args = parser.parse_args()
    corner = spice.corner()
    if corner["name"] not in RING_FASTEST_HZ:
        raise BenchError(f"no ring frequency for corner {corner['name']}")
    ring_hz = RING_FASTEST_HZ[corner["name"]]
    if args.hold:
        if corner["name"] not in HOLD_CORNERS:
            raise BenchError(f"the held-output run's bands are tt's, not {corner['name']}'s")
        folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
        for name, value in hold_run(folder, corner).items():
            spice.figure(name, value)
    elif args.sweep:
        folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
        worst = sweep(folder, corner, args.sweep_frequencies)
        spice.figure("sweep_runs", worst["runs"])
        spice.figure("miscounts", worst["miscounts"])
        spice.figure("pulse_ratio", worst["pulse_ratio"])
        spice.figure("duty_error_pct", worst["duty_error_pct"])
    else:
        folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
        plan = timeline(ring_hz)
        waves = run(folder, ring_hz, plan)
        found = measure(waves, corner, plan)
        print(f"ring at {ring_hz / 1e9:.2f} GHz, reference at {REFERENCE_HZ / 1e9:.2f} GHz; source rises "
              f"between output rises: {found['counts']}; shorter half-periods at the output (ps): "
              + ", ".join(f"{key} {value * 1e12:.1f}" for key, value in found["halves"].items())
              + "; changes' ratios before the width resolution: "
              + ", ".join(f"{value:.4f}" for value in found["raw_ratios"]))
        spice.figure("ring_ghz", ring_hz / 1e9)
        spice.figure("miscounts", found["miscounts"])
        spice.figure("pulse_ratio", found["pulse_ratio"])
        spice.figure("duty_error_pct", found["duty_error_pct"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
