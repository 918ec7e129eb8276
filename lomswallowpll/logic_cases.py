import time
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from lomswallowpll import registers
from lomswallowpll.logic_harness import (BAND_PAGE, CONTROL, DIVISOR, RESET_OUTPUTS, Harness,
                                         Results, band_frequency, reach, results_path, tt_blocks)

REFERENCE_HZ = registers.REFERENCE_HZ
QUIET_CYCLES = registers.QUIET_WINDOWS * registers.LOCK_WINDOW_CYCLES
LOCK_LIMIT = 1200  # cycles from a release to locked, with retries none
SEARCH_CYCLES = 7 * (registers.SEARCH_EDGES + 2) + 4
ENABLE = 0x01
CALIBRATE_ALL = 0x03

RESULTS = None


def results():
    global RESULTS
    if RESULTS is None:
        RESULTS = Results(results_path())
    return RESULTS


def scale_for(blocks, band, divisor, share):
    """Ring scale that puts band at share of the target at vmid."""
    return share * divisor * REFERENCE_HZ / band_frequency(blocks, band)


def nearest_band(blocks, divisor, scale):
    target = divisor * REFERENCE_HZ
    return min(range(64), key=lambda band: abs(band_frequency(blocks, band, scale=scale) / target - 1))


def top_reach_scale(blocks, band, divisor, share):
    """Ring scale at which band, at the top of its tuning, reaches share of the target."""
    return share * divisor * REFERENCE_HZ / (band_frequency(blocks, band) * reach(blocks, band)[1])


def retry_count(harness):
    # internal: the retry count has no port or register
    return int(harness.dut.retries.value)


# RESET TEST

@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is known in reset and just after it."""
    record = results()
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.div_out.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    unknown = set()

    def sample():
        for name in RESET_OUTPUTS:
            value = str(getattr(dut, name).value)
            for index, bit in enumerate(reversed(value)):
                if bit.lower() not in "01":
                    unknown.add((name, index))

    await Timer(1, unit="ns")
    await ReadOnly()
    sample()
    for _ in range(2):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample()
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample()
    record.figures["reset_unknowns"] = len(unknown)
    record.figures["reset_bits"] = sum(len(getattr(dut, name).value) for name in RESET_OUTPUTS)
    record.cases["reset"] = sorted(f"{name}[{index}]" for name, index in unknown)
    record.write()


# CASES

def common_checks(harness, searches=None, releases=None, cal_fail=False):
    if searches is not None:
        harness.check("searches", len(harness.searches) == searches, f"{len(harness.searches)}, expected {searches}")
    if releases is not None:
        harness.check("releases", len(harness.releases) == releases, f"{len(harness.releases)}, expected {releases}")
    harness.check("cal_fail" if cal_fail else "no cal_fail", bool(harness.cal_fail_rises) == cal_fail,
                  f"rises at {harness.cal_fail_rises}")
    harness.check("M and A settled a period before each load", not harness.mixed_loads,
                  f"loads at {harness.mixed_loads}")
    wrong = [(divisor, code) for divisor, code in harness.release_pumps if code != registers.PUMP_CODES[divisor]]
    harness.check("pump code of the N at each release", harness.release_pumps and not wrong, wrong)


async def cold_start(harness):
    """Power-up at the default N with the bias ramping from the supply at time 0."""
    await harness.reset()
    await harness.begin(tt_blocks(), supply_time_s=0.0)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check("default N", harness.releases and harness.releases[0][2] == registers.DEFAULT_DIVISOR,
                  harness.releases)
    common_checks(harness, searches=1, releases=1)
    return {"lock_us": round(harness.cycle_count / REFERENCE_HZ * 1e6, 3)}


async def bias_settling(harness):
    """The search starts at N = 24 while the bias settles; preset bypasses the ring's bias filter."""
    await harness.reset()
    await harness.begin(tt_blocks(bias_start_s=150e-9), supply_time_s=0.0)
    await harness.write(DIVISOR, 24)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    first_bias = harness.searches[0].biases[0] if harness.searches else None
    harness.check("bias still settling at the first decision", first_bias is not None and first_bias < 0.99,
                  f"ring bias {first_bias}")
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check("N = 24", harness.releases and harness.releases[0][2] == 24, harness.releases)
    common_checks(harness, searches=1, releases=1)
    return {"first_decision_bias": round(first_bias, 4) if first_bias else None}


async def search_errors(harness):
    """First decisions with the ring 40% fast (N = 16) and 40% slow (N = 24)."""
    figures = {}
    for divisor, share in ((16, 1.40), (24, 0.60)):
        harness.case = f"search_errors_{divisor}"
        await harness.reset()
        blocks = tt_blocks()
        scale = scale_for(blocks, 32, divisor, share)
        await harness.begin(blocks, frequency_scale=scale)
        if divisor != registers.DEFAULT_DIVISOR:
            await harness.write(DIVISOR, divisor)
        searches, releases = len(harness.searches), len(harness.releases)
        locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
        harness.finish_searches()
        error = band_frequency(blocks, 32, scale=scale) / (divisor * REFERENCE_HZ) - 1
        harness.check("first decision error", abs(error) >= 0.39, f"{100 * error:+.1f}%")
        harness.check("locked", locked, f"at cycle {harness.cycle_count}")
        harness.check("one search", len(harness.searches) == searches + 1, len(harness.searches) - searches)
        harness.check("one release", len(harness.releases) == releases + 1, len(harness.releases) - releases)
        figures[f"error_{divisor}_pct"] = round(100 * error, 1)
    common_checks(harness)
    return figures


async def end_code(harness, divisor, band, share):
    """A target reachable only at an end band, with vctrl away from vmid."""
    await harness.reset()
    blocks = tt_blocks()
    await harness.begin(blocks, frequency_scale=scale_for(blocks, band, divisor, share))
    if divisor != registers.DEFAULT_DIVISOR:
        await harness.write(DIVISOR, divisor)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check(f"released at band {band}", harness.releases and harness.releases[0][1] == band, harness.releases)
    if band == 63 and harness.searches:
        harness.check("six decisions", len(harness.searches[0].loads) == 6, len(harness.searches[0].loads))
    common_checks(harness, searches=1, releases=1)
    return {"control_v": round(harness.plant.control, 3)}


async def end_code_low(harness):
    return await end_code(harness, 24, 0, 1 / 1.05)


async def end_code_high(harness):
    return await end_code(harness, 16, 63, 1.05)


async def unreachable(harness):
    """A target 20% past band 0 at full tuning: two neighbour retries, then cal_fail."""
    await harness.reset()
    blocks = tt_blocks()
    await harness.begin(blocks, frequency_scale=top_reach_scale(blocks, 0, 24, 0.80))
    await harness.write(DIVISOR, 24)
    failed = await harness.run(SEARCH_CYCLES + 4 * LOCK_LIMIT, lambda: harness.outputs["cal_fail"])
    harness.finish_searches()
    harness.check("cal_fail set", failed, f"at cycle {harness.cycle_count}")
    harness.check("never locked", not harness.locked_rises, harness.locked_rises)
    harness.check("bands tried", [release[1] for release in harness.releases] == [0, 0, 0], harness.releases)
    common_checks(harness, searches=1, releases=1 + registers.RETRIES, cal_fail=True)
    await harness.run(4 * registers.LOCK_WINDOW_CYCLES)
    harness.check("cal_fail holds", harness.outputs["cal_fail"] and len(harness.releases) == 1 + registers.RETRIES,
                  f"{len(harness.releases)} releases")
    return {"cal_fail_us": round(harness.cal_fail_rises[0] / REFERENCE_HZ * 1e6, 3) if harness.cal_fail_rises else None}


async def past_band_zero(harness):
    """A target 0.3% past band 0: locked never asserts and the searches end in cal_fail."""
    await harness.reset()
    blocks = tt_blocks()
    await harness.begin(blocks, frequency_scale=top_reach_scale(blocks, 0, 24, 0.997))
    await harness.write(DIVISOR, 24)
    limit = (1 + registers.RETRIES) * (SEARCH_CYCLES + 2 * LOCK_LIMIT)
    failed = await harness.run(limit, lambda: harness.outputs["cal_fail"])
    harness.finish_searches()
    harness.check("cal_fail set", failed, f"at cycle {harness.cycle_count}")
    harness.check("never locked", not harness.locked_rises, harness.locked_rises)
    common_checks(harness, searches=1 + registers.RETRIES, releases=1 + registers.RETRIES, cal_fail=True)
    return {"cal_fail_us": round(harness.cal_fail_rises[0] / REFERENCE_HZ * 1e6, 3) if harness.cal_fail_rises else None}


async def calibrated_changes(harness):
    """Calibrate-all, N changes from stored bands, then stale bands, a slow release, a pinned ring,
    a held lock and refused writes, one after another on one loop."""
    await harness.reset()
    blocks = tt_blocks()
    await harness.begin(blocks)
    figures = {}
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("cold lock", locked, f"at cycle {harness.cycle_count}")

    # CALIBRATE ALL
    harness.case = "calibrate_all"
    searches = len(harness.searches)
    await harness.write(CONTROL, CALIBRATE_ALL)
    releases = len(harness.releases)
    rises = len(harness.locked_rises)
    done = await harness.run(len(registers.DIVISORS) * SEARCH_CYCLES + 20,
                             lambda: len(harness.releases) > releases)
    harness.check("searches every N, then releases", done, f"at cycle {harness.cycle_count}")
    harness.check("locked low through calibration", len(harness.locked_rises) == rises
                  and not harness.outputs["locked"])
    divisors = [search.divisor for search in harness.searches[searches:]]
    harness.check("N in turn", divisors == list(registers.DIVISORS), divisors)
    for index, divisor in enumerate(registers.DIVISORS):
        entry = await harness.read(BAND_PAGE + index)
        expected = harness.pending_table.get(divisor)
        harness.check(f"stored band N = {divisor}", entry >> 7 and (entry & 63) == expected,
                      f"entry {entry:#04x}, expected band {expected}")
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked after calibration", locked)

    # N CHANGES
    harness.case = "stored_changes"
    relock = []
    for divisor in (24, 16, 17, 18, 19, 20, 21, 22, 23):
        searches, releases = len(harness.searches), len(harness.releases)
        stored = harness.pending_table.get(divisor)
        start = harness.cycle_count
        await harness.write(DIVISOR, divisor)
        dropped = await harness.run(4, lambda: not harness.outputs["locked"])
        harness.check(f"to {divisor}: locked drops", dropped)
        locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
        harness.check(f"to {divisor}: locked", locked, f"after {harness.cycle_count - start} cycles")
        harness.check(f"to {divisor}: no search", len(harness.searches) == searches,
                      f"{len(harness.searches) - searches} searches")
        new = harness.releases[releases:]
        harness.check(f"to {divisor}: one release on the stored band", len(new) == 1 and new[0][1:] == (stored, divisor),
                      f"{new}, stored {stored}")
        if len(new) == 1:
            relock.append(new[0][0] - start)
    figures["preset_cycles_max"] = max(relock) if relock else None

    # STALE BAND
    # the ring slows by 10% after calibration, past the stored band's reach
    harness.case = "stale_band"
    harness.plant.frequency_scale = 0.90
    stored = harness.pending_table.get(24)
    reach_pct = band_frequency(blocks, stored, scale=0.90) * reach(blocks, stored)[1] / (24 * REFERENCE_HZ) - 1
    harness.check("stored band out of reach", reach_pct < 0, f"{100 * reach_pct:+.2f}%")
    figures["stale_reach_pct"] = round(100 * reach_pct, 2)
    searches, releases, rises = len(harness.searches), len(harness.releases), len(harness.locked_rises)
    await harness.write(DIVISOR, 24)
    locked = await harness.run(registers.CAPTURE_CYCLES + SEARCH_CYCLES + 2 * LOCK_LIMIT,
                               lambda: harness.outputs["locked"] and len(harness.searches) > searches)
    harness.finish_searches()
    harness.check("searched and locked", locked, f"{len(harness.searches) - searches} searches")
    harness.check("no lock from the stale band", len(harness.locked_rises) == rises + 1)
    harness.check("stale release, then search", len(harness.releases) == releases + 2, harness.releases[releases:])
    entry = await harness.read(BAND_PAGE + 8)
    harness.check("band stored again", entry >> 7 and (entry & 63) == harness.releases[-1][1],
                  f"entry {entry:#04x}, released {harness.releases[-1][1]}")
    common_checks(harness)

    # RELEASE 0.3% SLOW
    # a stored band whose full tuning reaches 0.3% short of the target
    harness.case = "slow_release"
    band = nearest_band(blocks, 20, harness.plant.frequency_scale)
    await harness.write(BAND_PAGE + 4, 0x80 | band)
    harness.plant.frequency_scale = top_reach_scale(blocks, band, 20, 0.997)
    searches, rises = len(harness.searches), len(harness.locked_rises)
    await harness.write(DIVISOR, 20)
    searched = await harness.run(2 * LOCK_LIMIT + registers.CAPTURE_CYCLES, lambda: len(harness.searches) > searches
                                 or harness.open_search is not None)
    harness.check("locked never asserts before the search", len(harness.locked_rises) == rises,
                  harness.locked_rises[rises:])
    harness.check("search after the drift", searched, f"at cycle {harness.cycle_count}")
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked after the search", locked)

    # RING PINNED 1% SLOW
    harness.case = "pinned_slow"
    harness.plant.frequency_scale = top_reach_scale(blocks, harness.outputs["band"], 20, 0.99)
    searches, falls = len(harness.searches), len(harness.locked_falls)
    start = harness.cycle_count
    dropped = await harness.run(2 * LOCK_LIMIT, lambda: not harness.outputs["locked"])
    harness.check("locked drops", dropped, f"after {harness.cycle_count - start} cycles")
    figures["pinned_drop_cycles"] = harness.cycle_count - start
    searching = await harness.run(4, lambda: harness.open_search is not None)
    harness.check("search starts", searching)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked again", locked)
    common_checks(harness, cal_fail=False)

    # HELD LOCK
    # a few ps of offset (the blocks' 3 ps) and edge jitter must not drop locked
    harness.case = "held_lock"
    harness.plant.edge_jitter_s = 3e-12
    falls, releases = len(harness.locked_falls), len(harness.releases)
    retries = retry_count(harness)
    await harness.run((registers.RETRY_CLEAR_WINDOWS + 2) * registers.LOCK_WINDOW_CYCLES)
    harness.check("locked holds", len(harness.locked_falls) == falls and harness.outputs["locked"],
                  harness.locked_falls[falls:])
    harness.check("no release", len(harness.releases) == releases)
    # the pinned ring's search counted once, and a long lock forgives it
    harness.check("retry counted, then cleared by the lock", retries == 1 and retry_count(harness) == 0,
                  f"{retries} before, {retry_count(harness)} after")

    # REFUSED WRITES
    harness.case = "refused_write"
    before = await harness.read(DIVISOR)
    outputs = dict(harness.outputs)
    for value in (25, 15, 0, 0x30):
        await harness.write(DIVISOR, value)
        status = await harness.status()
        harness.check(f"N = {value} refused", status["refused"], status)
        harness.check(f"N = {value}: N kept", await harness.read(DIVISOR) == before)
    await harness.run(8)
    kept = all(harness.outputs[name] == outputs[name] for name in ("band", "icp", "m", "a", "preset", "locked"))
    harness.check("nothing else changes", kept and len(harness.releases) == releases and not harness.cal_fail_rises,
                  f"{outputs} then {harness.outputs}")
    await harness.write(DIVISOR, 20)
    status = await harness.status()
    harness.check("an accepted N clears refused", not status["refused"], status)
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20", locked)

    # DISABLE
    harness.case = "disable"
    searches, releases = len(harness.searches), len(harness.releases)
    await harness.write(CONTROL, 0)
    idle = await harness.run(4, lambda: harness.outputs["preset"] and not harness.outputs["locked"])
    harness.check("preset high and locked low", idle)
    await harness.run(2 * registers.BIAS_WAIT_CYCLES)
    harness.check("nothing runs while disabled", harness.outputs["preset"] and not harness.outputs["div_load"]
                  and len(harness.searches) == searches and harness.open_search is None
                  and len(harness.releases) == releases)
    await harness.write(CONTROL, ENABLE)
    locked = await harness.run(registers.BIAS_WAIT_CYCLES + SEARCH_CYCLES + 2 * LOCK_LIMIT,
                               lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("enabled again: one search, locked", locked and len(harness.searches) == searches + 1,
                  f"{len(harness.searches) - searches} searches")
    common_checks(harness)
    return figures


async def neighbour_retry(harness):
    """The ring turns 1% faster than its band's lowest reach at release: the next slower band captures."""
    await harness.reset()
    blocks = tt_blocks()
    await harness.begin(blocks)
    await harness.write(DIVISOR, 20)
    released = await harness.run(registers.BIAS_WAIT_CYCLES + SEARCH_CYCLES + 4, lambda: harness.releases)
    harness.check("released", released)
    band = harness.releases[0][1] if released else 0
    harness.plant.frequency_scale = 1.01 * 20 * REFERENCE_HZ / (band_frequency(blocks, band) * reach(blocks, band)[0])
    lowest = (band_frequency(blocks, band + 1, scale=harness.plant.frequency_scale) * reach(blocks, band + 1)[0]
              / (20 * REFERENCE_HZ))
    harness.check("next band within reach", lowest < 1, f"lowest reach {100 * (lowest - 1):+.2f}%")
    locked = await harness.run(registers.CAPTURE_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check("retried on the slower band", [release[1] for release in harness.releases] == [band, band + 1],
                  harness.releases)
    common_checks(harness, searches=1, releases=2)
    return {"band": band}


async def run_case(dut, name, body):
    record = results()
    harness = Harness(dut, record, name)
    start = time.process_time()
    try:
        figures = await body(harness)
    except Exception as error:  # a case that cannot finish counts as a failure and the next one runs
        record.check(name, "ran to the end", False, f"{type(error).__name__}: {error}")
        cocotb.log.error(traceback.format_exc())
        figures = {}
    figures = dict(figures or {})
    figures["cycles"] = harness.cycle_count
    figures["cpu_s"] = round(time.process_time() - start, 2)
    record.cases[name] = figures
    record.write()


@cocotb.test()
async def controller_cases(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    results().expected_cases = [name for name, _ in CASES]
    results().write()
    for name, body in CASES:
        await run_case(dut, name, body)


CASES = (
    ("cold_start", cold_start),
    ("bias_settling", bias_settling),
    ("search_errors", search_errors),
    ("end_code_low", end_code_low),
    ("end_code_high", end_code_high),
    ("neighbour_retry", neighbour_retry),
    ("unreachable", unreachable),
    ("past_band_zero", past_band_zero),
    ("calibrated_changes", calibrated_changes),
)
