import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lomswallowpll import spice
from lomswallowpll.divider import (LOW_END_PERIODS, MODULI, PRESCALER_PERIODS, PRESCALER_WARM, PRESCALERS,
                                   CpuLedger, MeasureError, check_netlist, harness, prescaler_run, wave)

# The prescaler's ceilings and its half-GHz low end, out of the divider bench: a short bench, at
# which the divider fault is aimed. Two ceilings: the divider's, with pll_div's input buffer driving
# the prescaler, and each prescaler's own, with the bench's inverters driving its clock net, so
# that the merged and conventional prescalers meet the same driver and load and their ratio shows
# the merged gates' gain

# BISECTION
# every ceiling seen lies within 10 to 30 GHz
CEILING_BRACKET_GHZ = (8.0, 64.0)  # ff at -40 C divides right above 31 GHz
BISECTIONS = 7  # 1.6% between the last pass and the first failure
HALF_GHZ = 0.5

# DRIVER CHECK
# the bench's driver must swing the clock net fully where the prescaler fails, or the ceiling is
# the driver's; through pll_div's buffer the clock stops swinging first, which is the point
SWING_FLOOR = 0.9


def clock_swing(waves, vdd, period, warm_cycles):
    """Smallest peak-to-peak swing of the clock in any input cycle after warm_cycles, over vdd."""
    time = wave(waves, "time")
    clock = wave(waves, "v(clk)")
    start = warm_cycles * period
    count = int((time[-1] - start) / period)
    if count < 2:
        raise MeasureError("too few clock cycles to read the swing")
    swings = []
    for index in range(count):
        inside = (time >= start + index * period) & (time < start + (index + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"clock cycle {index} holds too few samples to read the swing")
        swings.append(clock[inside].max() - clock[inside].min())
    return min(swings) / vdd


def ceiling(base, corner, text, prescaler, modulus, buffered):
    """Highest input frequency that divides right, by a bisection in log frequency.

    Returns the last pass, the first failure, and the clock's swing at the first failure.
    """
    where = "buffered" if buffered else "driven"
    swing_at = {}

    def passes(ghz):
        (wrong, missing), waves, period = prescaler_run(base, corner, text, prescaler, modulus, ghz,
                                                        PRESCALER_PERIODS, f"{where}_{ghz:.4g}ghz", buffered)
        swing_at[ghz] = clock_swing(waves, corner["vdd"], period, PRESCALER_WARM * modulus)
        return wrong + missing == 0

    low, high = CEILING_BRACKET_GHZ
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    # the bracket's ends are run only when the bisection reached them
    if high == CEILING_BRACKET_GHZ[1]:
        raise MeasureError(f"{prescaler} /{modulus} divides right up to {low:.3g} GHz, the bracket's top")
    if low == CEILING_BRACKET_GHZ[0] and not passes(low):
        print(f"{prescaler} /{modulus} ({where}) divides wrong at {low:g} GHz, the bracket's bottom: "
              f"no ceiling", file=sys.stderr)
        return (where, prescaler, modulus), None
    # through pll_div's buffer clk is the buffer's input, whose swing says nothing of the prescaler's clock
    swing = f", clock swing {swing_at[high] * 100:.0f}% there" if not buffered else ""
    print(f"{prescaler} /{modulus} ({where}): right at {low:.4g} GHz, wrong at {high:.4g} GHz{swing}",
          file=sys.stderr)
    return (where, prescaler, modulus), {"ghz": low, "swing": swing_at[high]}


def half_ghz_run(base, corner, text, modulus):
    (wrong, missing), _, _ = prescaler_run(base, corner, text, "pll_prescaler", modulus, HALF_GHZ,
                                           LOW_END_PERIODS, f"{HALF_GHZ:g}ghz")
    return ("half", modulus), wrong + missing


def bench(jobs):
    base = Path(spice.environment("SIGNOFF_DIR"))
    text = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    check_netlist(text, ("pll_div", "pll_prescaler"))
    harness(text, "pll_prescaler")
    corner = spice.corner()

    tasks = [("ceilings through pll_div's buffer", ceiling, (base, corner, text, "pll_prescaler", modulus, True))
             for modulus in MODULI]
    tasks += [("ceilings on the bench's driver", ceiling, (base, corner, text, prescaler, modulus, False))
              for prescaler in PRESCALERS for modulus in MODULI]
    tasks += [("half GHz", half_ghz_run, (base, corner, text, modulus)) for modulus in MODULI]
    ledger = CpuLedger()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(ledger.timed, group, function, *args) for group, function, args in tasks]
        results = dict(future.result() for future in futures)
    ledger.report(jobs)
    return figures(results)


def figures(results):
    out = {}
    buffered = [results[("buffered", "pll_prescaler", modulus)] for modulus in MODULI]
    for modulus, found in zip(MODULI, buffered):
        if found is not None:
            out[f"ceiling_div{modulus}_ghz"] = found["ghz"]
    if None not in buffered:
        out["ceiling_ghz"] = min(found["ghz"] for found in buffered)
    driven = {}
    for prescaler, label in zip(PRESCALERS, ("merged", "conventional")):
        found = [results[("driven", prescaler, modulus)] for modulus in MODULI]
        for modulus, one in zip(MODULI, found):
            if one is not None:
                out[f"{label}_div{modulus}_ghz"] = one["ghz"]
        if None not in found:
            driven[label] = min(one["ghz"] for one in found)
            out[f"{label}_ceiling_ghz"] = driven[label]
    if len(driven) == 2:
        out["ceiling_ratio"] = driven["merged"] / driven["conventional"]
    swings = [one["swing"] for key, one in results.items() if key[0] == "driven" and one is not None]
    if swings:
        low = min(swings)
        out["driver_swing_min_pct"] = low * 100
        if low < SWING_FLOOR:
            raise MeasureError(f"the bench's driver swings the clock only {low * 100:.0f}% where a prescaler "
                               f"fails: that ceiling is the driver's")
    out["half_ghz_miscounts"] = sum(results[("half", modulus)] for modulus in MODULI)
    return out


def main():
    parser = argparse.ArgumentParser(description="Prescaler bench: ceilings through pll_div's buffer and on "
                                                 "the bench's driver, and the half-GHz low end.")
    # one deck at a time under signoff, which runs the benches and wire loads side by side
    parser.add_argument("--jobs", type=int, default=1, help="decks simulated at once")
    args = parser.parse_args()
    for name, value in bench(args.jobs).items():
        spice.figure(name, value)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
