import time
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from lomswallowpll import registers
from lomswallowpll.logic_harness import (BAND_PAGE, CONTROL, DIVISOR, MODE, RESET_OUTPUTS, Harness, Results,
                                         band_frequency, corner_blocks, decision_edges, expected_bands, reach,
                                         results_path)

REFERENCE_HZ = registers.REFERENCE_HZ
LOCK_LIMIT = registers.LOCK_CAPTURE_CYCLES + 200  # cycles from a release to locked, with retries none
SEARCH_CYCLES = sum(decision_edges(decision) + 2 for decision in range(7)) + 4
STOP_CYCLES = 2500  # 10 us without the reference
ENABLE = 0x01
CALIBRATE_ALL = 0x03

RESULTS = None
CLOCK = None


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


def stored_band(blocks, divisor):
    """A band that a search of the settled ring ends on, to write into the table."""
    return min(expected_bands(blocks, divisor, 1.0))


def retry_count(harness):
    # internal: the retry count has no port or register
    return int(harness.dut.retries.value)


def microseconds(cycles):
    return round(cycles / REFERENCE_HZ * 1e6, 3)


# RESET TEST

@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is known in reset and just after it."""
    record = results()
    clock = Clock(dut.clk, 4, unit="ns")
    clock.start()
    dut.rst_n.value = 0
    dut.div_out.value = 0
    dut.lock_window.value = 0
    dut.lock_window_wide.value = 0
    dut.held.value = 0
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
    clock.stop()
    record.figures["reset_unknowns"] = len(unknown)
    record.figures["reset_bits"] = sum(len(getattr(dut, name).value) for name in RESET_OUTPUTS)
    record.cases["reset"] = sorted(f"{name}[{index}]" for name, index in unknown)
    record.write()


# CHECKS

def common_checks(harness, searches=None, releases=None, cal_fail=False, watchdogs=()):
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
    for name, rises in harness.flag_rises.items():
        if name not in watchdogs:
            harness.check(f"no {name}", not rises, f"set at cycles {rises}")


async def lock_at(harness, divisor, limit=None):
    """Write N unless it is the default, then run to locked; the cycles it took."""
    start = harness.cycle_count
    if divisor != registers.DEFAULT_DIVISOR:
        await harness.write(DIVISOR, divisor)
        await harness.run(4, lambda: not harness.outputs["locked"])
    locked = await harness.run(limit or SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check(f"locked at N = {divisor}", locked, f"at cycle {harness.cycle_count}")
    return harness.cycle_count - start


async def holds(harness, cycles, name="locked holds"):
    falls = len(harness.locked_falls)
    await harness.run(cycles)
    harness.check(name, len(harness.locked_falls) == falls and harness.outputs["locked"],
                  harness.locked_falls[falls:])


# CASES

async def cold_start(harness, corner="tt"):
    """Power-up at the default N with the bias ramping from the supply at time 0."""
    await harness.reset()
    await harness.begin(corner_blocks(corner), supply_time_s=0.0)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check("default N", harness.releases and harness.releases[0][2] == registers.DEFAULT_DIVISOR,
                  harness.releases)
    common_checks(harness, searches=1, releases=1)
    release = harness.releases[0][0] if harness.releases else 0
    return {"lock_us": microseconds(harness.cycle_count), "release_to_locked_ns": 4 * (harness.cycle_count - release)}


async def bias_settling(harness):
    """The search starts at N = 24 while the bias settles; preset bypasses the ring's bias filter."""
    await harness.reset()
    await harness.begin(corner_blocks("tt", bias_start_s=150e-9), supply_time_s=0.0)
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
        blocks = corner_blocks("tt")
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


async def end_code(harness, corner, divisor, band, share):
    """A target reachable only at an end band, with vctrl away from vmid."""
    await harness.reset()
    blocks = corner_blocks(corner)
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
    release = harness.releases[0][0] if harness.releases else 0
    return {"control_v": round(harness.plant.control, 3), "release_to_locked_ns": 4 * (harness.cycle_count - release)}


async def end_code_low(harness):
    return await end_code(harness, "ss", 24, 0, 1 / 1.05)


async def end_code_high(harness):
    return await end_code(harness, "ss", 16, 63, 1.05)


async def unreachable(harness):
    """A target 20% past band 0 at full tuning: two neighbour retries, then cal_fail."""
    await harness.reset()
    blocks = corner_blocks("ss")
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
    return {"cal_fail_us": microseconds(harness.cal_fail_rises[0]) if harness.cal_fail_rises else None}


async def past_band_zero(harness):
    """A target 0.3% past band 0: locked never asserts; the capture timeouts retry band 0, then cal_fail."""
    await harness.reset()
    blocks = corner_blocks("ss")
    await harness.begin(blocks, frequency_scale=top_reach_scale(blocks, 0, 24, 0.997))
    await harness.write(DIVISOR, 24)
    limit = (1 + registers.RETRIES) * (SEARCH_CYCLES + 2 * LOCK_LIMIT)
    failed = await harness.run(limit, lambda: harness.outputs["cal_fail"])
    harness.finish_searches()
    harness.check("cal_fail set", failed, f"at cycle {harness.cycle_count}")
    harness.check("never locked", not harness.locked_rises, harness.locked_rises)
    harness.check("bands tried", [release[1] for release in harness.releases] == [0, 0, 0], harness.releases)
    common_checks(harness, searches=1, releases=1 + registers.RETRIES, cal_fail=True)
    return {"cal_fail_us": microseconds(harness.cal_fail_rises[0]) if harness.cal_fail_rises else None}


async def calibrated_changes(harness):
    """Calibrate-all, N changes from stored bands, then stale bands, a slow release, a pinned ring,
    a held lock and refused writes, one after another on one loop."""
    await harness.reset()
    blocks = corner_blocks("tt")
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
        if locked:
            relock.append(harness.cycle_count - start)
    figures["relock_ns_max"] = 4 * max(relock) if relock else None
    figures["relock_ns_min"] = 4 * min(relock) if relock else None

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
    locked = await harness.run(registers.LOCK_CAPTURE_CYCLES + SEARCH_CYCLES + 2 * LOCK_LIMIT,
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
    # a stored band whose full tuning reaches 0.3% short of the target: its phase moves 12 ps a
    # cycle, so it never stays LOCK_IN_CYCLES inside the window
    harness.case = "slow_release"
    band = nearest_band(blocks, 20, harness.plant.frequency_scale)
    await harness.write(BAND_PAGE + 4, 0x80 | band)
    harness.plant.frequency_scale = top_reach_scale(blocks, band, 20, 0.997)
    searches, rises = len(harness.searches), len(harness.locked_rises)
    await harness.write(DIVISOR, 20)
    searched = await harness.run(2 * LOCK_LIMIT, lambda: len(harness.searches) > searches
                                 or harness.open_search is not None)
    harness.check("locked never asserts before the search", len(harness.locked_rises) == rises,
                  harness.locked_rises[rises:])
    harness.check("search after the timeout", searched, f"at cycle {harness.cycle_count}")
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked after the search", locked)

    # RING PINNED 1% SLOW
    # locked drops on the window within a few cycles; the search waits for the count to move by
    # LOSS_COUNT from its value at lock
    harness.case = "pinned_slow"
    harness.plant.frequency_scale = top_reach_scale(blocks, harness.outputs["band"], 20, 0.99)
    searches, falls = len(harness.searches), len(harness.locked_falls)
    start = harness.cycle_count
    dropped = await harness.run(2 * LOCK_LIMIT, lambda: not harness.outputs["locked"])
    harness.check("locked drops", dropped, f"after {harness.cycle_count - start} cycles")
    figures["pinned_drop_cycles"] = harness.cycle_count - start
    searching = await harness.run(2 * LOCK_LIMIT, lambda: harness.open_search is not None)
    harness.check("search starts", searching, f"after {harness.cycle_count - start} cycles")
    figures["pinned_search_cycles"] = harness.cycle_count - start
    harness.check("no lock before the search", len(harness.locked_falls) == falls + 1
                  and not harness.outputs["locked"])
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked again", locked)
    common_checks(harness, cal_fail=False)

    # HELD LOCK
    # a few ps of offset and edge jitter must not drop locked
    harness.case = "held_lock"
    harness.plant.edge_jitter_s = 3e-12
    harness.window_noise_s = 3e-12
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
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    await harness.write(DIVISOR, 20)
    released = await harness.run(registers.BIAS_WAIT_CYCLES + SEARCH_CYCLES + 4, lambda: harness.releases)
    harness.check("released", released)
    band = harness.releases[0][1] if released else 0
    harness.plant.frequency_scale = 1.01 * 20 * REFERENCE_HZ / (band_frequency(blocks, band) * reach(blocks, band)[0])
    lowest = (band_frequency(blocks, band + 1, scale=harness.plant.frequency_scale) * reach(blocks, band + 1)[0]
              / (20 * REFERENCE_HZ))
    harness.check("next band within reach", lowest < 1, f"lowest reach {100 * (lowest - 1):+.2f}%")
    locked = await harness.run(registers.LOCK_CAPTURE_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    harness.check("retried on the slower band", [release[1] for release in harness.releases] == [band, band + 1],
                  harness.releases)
    common_checks(harness, searches=1, releases=2)
    return {"band": band}


# REFERENCE AND FEEDBACK LOSS

async def reference_return(harness, figures, retries):
    """After a stop: no stale locked, reference_lost in status, one search, locked, flags cleared."""
    searches, releases, rises = len(harness.searches), len(harness.releases), len(harness.locked_rises)
    start = harness.cycle_count
    await harness.run(4)
    status = await harness.status()
    harness.check("reference_lost in status after the return", status["reference_lost"] and not status["locked"],
                  status)
    searching = await harness.run(8, lambda: harness.open_search is not None)
    harness.check("search starts", searching, f"{harness.cycle_count - start} cycles after the return")
    figures["search_after_return_cycles"] = harness.cycle_count - start
    await harness.run(2)
    harness.check("reference_lost released in the search", not harness.flags["reference_lost"])
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked again", locked, f"{harness.cycle_count - start} cycles after the return")
    harness.check("no stale locked: one search and one release first",
                  len(harness.locked_rises) == rises + 1 and len(harness.searches) == searches + 1
                  and len(harness.releases) == releases + 1
                  and harness.releases[-1][0] < harness.locked_rises[-1],
                  f"{len(harness.searches) - searches} searches, {len(harness.releases) - releases} releases")
    figures["locked_after_return_us"] = microseconds(harness.cycle_count - start)
    await harness.run(2)
    status = await harness.status()
    harness.check("reference_lost clears with the lock", not status["reference_lost"], status)
    harness.check("not counted as a retry", retry_count(harness) == retries, f"{retry_count(harness)}, was {retries}")


async def reference_stopped(harness):
    """The reference stops low for 10 us after lock at N = 16, then returns."""
    await harness.reset()
    await harness.begin(corner_blocks("tt"))
    await lock_at(harness, 16)
    await holds(harness, 40)
    retries = retry_count(harness)
    figures = await harness.stop_reference(STOP_CYCLES, high=False)
    harness.check("locked low within 100 ns", figures["locked_low_ns"] is not None and figures["locked_low_ns"] <= 100,
                  figures)
    harness.check("reference_lost set", figures["reference_lost_ns"] is not None, figures)
    await reference_return(harness, figures, retries)
    common_checks(harness, searches=2, releases=2, watchdogs=("reference_lost",))
    return figures


async def reference_stopped_slow_band(harness):
    """The reference stops high for 10 us with N = 24 on band 63 at ss, the slowest divider, then returns."""
    await harness.reset()
    blocks = corner_blocks("ss")
    await harness.begin(blocks)
    await lock_at(harness, 16)
    await harness.write(BAND_PAGE + 8, 0x80 | 63)
    await harness.write(DIVISOR, 24)
    released = await harness.run(registers.PRESET_CYCLES + 4, lambda: len(harness.releases) == 2)
    harness.check("released on band 63", released and harness.releases[-1][1:] == (63, 24), harness.releases)
    await harness.run(40)
    retries = retry_count(harness)
    figures = await harness.stop_reference(STOP_CYCLES, high=True)
    harness.check("reference_lost set", figures["reference_lost_ns"] is not None, figures)
    figures["slowest_divider_mhz"] = round(1e3 / figures["longest_gap_ns"], 1) if figures["longest_gap_ns"] else None
    harness.check("divider at its slowest", figures["longest_gap_ns"] > 10, figures)
    await reference_return(harness, figures, retries)
    common_checks(harness, searches=2, releases=3, watchdogs=("reference_lost",))
    return figures


async def feedback_stopped(harness):
    """div_out stops in a relock, before the count's loss rule holds, and comes back with the
    search; then it stops after lock, where the count drops locked first; then for good."""
    await harness.reset()
    blocks = corner_blocks("ff")
    await harness.begin(blocks)
    await lock_at(harness, 20)
    figures = {}

    # STOPPED IN A RELOCK
    await harness.write(BAND_PAGE + 8, 0x80 | stored_band(blocks, 24))
    releases, retries = len(harness.releases), retry_count(harness)
    await harness.write(DIVISOR, 24)
    await harness.run(registers.PRESET_CYCLES + 4, lambda: len(harness.releases) > releases)
    await harness.run(4)
    harness.divider_muted = True
    start = harness.cycle_count
    seen = await harness.run(registers.FEEDBACK_STILL_CYCLES + 8, lambda: harness.flags["feedback_lost"])
    harness.check("feedback_lost set", seen, f"{harness.cycle_count - start} cycles")
    figures["feedback_lost_cycles"] = harness.cycle_count - start
    searching = await harness.run(4, lambda: harness.outputs["preset"])
    harness.check("search starts", searching)
    harness.divider_muted = False
    status = await harness.status()
    harness.check("feedback_lost in status", status["feedback_lost"], status)
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked again", locked)
    await harness.run(2)
    status = await harness.status()
    harness.check("feedback_lost clears with the lock", not status["feedback_lost"], status)
    # the search after a release from a stored band is not counted
    harness.check("retries unchanged", retry_count(harness) == retries, f"{retry_count(harness)}, was {retries}")

    # STOPPED AFTER LOCK
    harness.case = "feedback_stopped_locked"
    await harness.run(40)
    retries = retry_count(harness)
    harness.divider_muted = True
    start = harness.cycle_count
    dropped = await harness.run(registers.FEEDBACK_STILL_CYCLES + 8, lambda: not harness.outputs["locked"])
    harness.check("locked drops", dropped, f"{harness.cycle_count - start} cycles")
    figures["locked_low_cycles"] = harness.cycle_count - start
    searching = await harness.run(4, lambda: harness.outputs["preset"])
    harness.check("search starts", searching)
    harness.divider_muted = False
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked again", locked)
    harness.check("counted as a retry", retry_count(harness) == retries + 1, f"{retry_count(harness)}, was {retries}")

    # STOPPED FOR GOOD
    # each search reads every decision slow and releases on band 0, where the watchdog fires again
    harness.case = "feedback_dead"
    harness.divider_muted = True
    failed = await harness.run(4 * (SEARCH_CYCLES + 20), lambda: harness.outputs["cal_fail"])
    harness.finish_searches()
    harness.check("cal_fail after the retries", failed, f"at cycle {harness.cycle_count}")
    harness.check("never locked", not harness.outputs["locked"])
    common_checks(harness, cal_fail=True, watchdogs=("feedback_lost",))
    return figures


async def watchdogs_quiet(harness):
    """Neither watchdog fires through the bias wait and the search: the reference stops for 1 us
    and div_out for the rest of the bias wait, and the search runs with preset high."""
    await harness.reset()
    await harness.begin(corner_blocks("ss", bias_start_s=150e-9), supply_time_s=0.0)
    await harness.write(DIVISOR, 24)
    figures = await harness.stop_reference(250, high=False)
    harness.check("reference_lost not set in the bias wait", figures["reference_lost_ns"] is None, figures)
    # internal: div_out comes back at the edge before the search's first load
    harness.divider_muted = True
    start = harness.cycle_count
    await harness.run(registers.BIAS_WAIT_CYCLES, lambda: int(harness.dut.search_start.value))
    harness.divider_muted = False
    figures["still_cycles"] = harness.cycle_count - start
    harness.check("div_out still longer than the watchdog", figures["still_cycles"] > registers.FEEDBACK_STILL_CYCLES,
                  figures["still_cycles"])
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked, f"at cycle {harness.cycle_count}")
    status = await harness.status()
    harness.check("no watchdog in status", not status["reference_lost"] and not status["feedback_lost"], status)
    common_checks(harness, searches=1, releases=1)
    return figures


# RESET, DISABLE AND N CHANGES PART WAY

async def interrupted(harness):
    """Disable and reset in the middle of a search and of a relock, and an N change in the middle of
    a relock, one after another on one loop."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    figures = {}

    # DISABLE IN A SEARCH
    harness.case = "disable_in_search"
    loads = await harness.run(registers.BIAS_WAIT_CYCLES + SEARCH_CYCLES,
                              lambda: harness.open_search is not None and len(harness.open_search.loads) == 3)
    harness.check("third decision", loads)
    await harness.write(CONTROL, 0)
    await harness.run(2 * registers.BIAS_WAIT_CYCLES)
    harness.check("search stopped", harness.outputs["preset"] and len(harness.aborted) == 1
                  and not harness.releases, f"{len(harness.aborted)} aborted, {len(harness.releases)} releases")
    await harness.write(CONTROL, ENABLE)
    await lock_at(harness, 16)
    harness.check("one whole search", len(harness.searches) == 1 and len(harness.releases) == 1,
                  f"{len(harness.searches)} searches, {len(harness.releases)} releases")

    # RESET IN A SEARCH
    harness.case = "reset_in_search"
    await harness.write(DIVISOR, 24)
    loads = await harness.run(SEARCH_CYCLES, lambda: harness.open_search is not None
                              and len(harness.open_search.loads) == 5)
    harness.check("fifth decision", loads)
    await harness.reset_pulse()
    await lock_at(harness, 16)
    harness.check("searched again at the default N", len(harness.aborted) == 2 and len(harness.searches) == 2
                  and harness.releases[-1][2] == 16, f"{len(harness.aborted)} aborted, {harness.releases}")
    harness.check("N reads the default", await harness.read(DIVISOR) == 16)

    # N CHANGE IN A RELOCK
    harness.case = "divisor_in_relock"
    for divisor in (20, 24):
        await harness.write(BAND_PAGE + divisor - 16, 0x80 | stored_band(blocks, divisor))
    searches, releases, rises = len(harness.searches), len(harness.releases), len(harness.locked_rises)
    await harness.write(DIVISOR, 24)
    await harness.run(registers.PRESET_CYCLES + 20)
    harness.check("still relocking", not harness.outputs["locked"] and len(harness.releases) == releases + 1)
    start = harness.cycle_count
    await harness.write(DIVISOR, 20)
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20", locked and harness.releases[-1][1:] == (stored_band(blocks, 20), 20),
                  harness.releases[releases:])
    harness.check("one lock, two releases, no search", len(harness.locked_rises) == rises + 1
                  and len(harness.releases) == releases + 2 and len(harness.searches) == searches)
    figures["relock_after_second_change_ns"] = 4 * (harness.cycle_count - start)

    # DISABLE IN A RELOCK
    harness.case = "disable_in_relock"
    releases = len(harness.releases)
    await harness.write(DIVISOR, 24)
    await harness.run(registers.PRESET_CYCLES + 20)
    harness.check("still relocking", not harness.outputs["locked"] and len(harness.releases) == releases + 1)
    await harness.write(CONTROL, 0)
    await harness.run(registers.BIAS_WAIT_CYCLES)
    harness.check("preset high and locked low", harness.outputs["preset"] and not harness.outputs["locked"])
    searches = len(harness.searches)
    await harness.write(CONTROL, ENABLE)
    await lock_at(harness, 24)
    harness.check("enabled again: one search at N = 24", len(harness.searches) == searches + 1
                  and harness.releases[-1][2] == 24, harness.releases[releases:])

    # RESET IN A RELOCK
    harness.case = "reset_in_relock"
    releases = len(harness.releases)
    await harness.write(DIVISOR, 20)
    await harness.run(registers.PRESET_CYCLES + 20)
    harness.check("still relocking", not harness.outputs["locked"] and len(harness.releases) == releases + 1)
    searches = len(harness.searches)
    await harness.reset_pulse()
    await lock_at(harness, 16)
    harness.check("reset: one search at the default N", len(harness.searches) == searches + 1
                  and harness.releases[-1][2] == 16, harness.releases[releases:])
    common_checks(harness)
    return figures


async def offset_die(harness, corner, sigmas):
    """A die whose window reads sigmas standard deviations off, with the loop's jitter: it locks
    after power-up and after an N change, and holds."""
    await harness.reset()
    blocks = corner_blocks(corner)
    await harness.begin(blocks)
    entry = registers.WINDOW_BY_CORNER[corner]
    harness.window_offset_s = (entry["mean_ps"] + sigmas * entry["sigma_ps"]) * 1e-12
    harness.window_noise_s = 2e-12
    harness.plant.edge_jitter_s = 2e-12
    await lock_at(harness, 20)
    await holds(harness, 500)
    await harness.write(BAND_PAGE + 8, 0x80 | stored_band(blocks, 24))
    relock = await lock_at(harness, 24, 2 * LOCK_LIMIT)
    await holds(harness, 500, "locked holds after the N change")
    common_checks(harness, searches=1, releases=2)
    readings = [reading for cycle, reading in harness.readings if cycle > harness.locked_rises[-1]] \
        if harness.locked_rises else []
    return {"reading_ps": round(1e12 * sum(readings) / len(readings), 1) if readings else None,
            "window_ps": harness.window_ps, "relock_ns": 4 * relock}


def mode_checks(harness):
    """Every case: no change under the hold before held or the time-out, no ring cycle of a changed
    or unlocked loop at clk_out with the hold bit set, no watchdog armed in power-down or the wake."""
    harness.check("no change under the hold before held", not harness.wait_violations,
                  harness.wait_violations[:4])
    harness.check("no ring cycle at clk_out but the locked loop's", not harness.output_violations,
                  harness.output_violations[:4])
    harness.check("no watchdog armed in power-down or the wake", not harness.watch_armed, harness.watch_armed[:4])


# MODES

def first_change(harness, since):
    """Cycle of the first change of band, pump code, M, A, preset or pd at or after since, and the
    hold's record of it (rise, change, latency, by time-out)."""
    entries = [entry for entry in harness.held_changes if entry[1] >= since]
    return entries[0] if entries else None


async def change_cycles(harness, divisor):
    """Write N with the loop locked; cycles from the write to the first changed output."""
    before = dict(harness.outputs)
    await harness.write(DIVISOR, divisor)
    written = harness.cycle_count
    await harness.run(registers.HOLD_TIMEOUT_CYCLES + 4,
                      lambda: any(harness.outputs[name] != before[name] for name in ("band", "m", "a", "preset")))
    return harness.cycle_count - written


async def held_divisor_change(harness):
    """Hold bit set: N changes from lock and in a relock; then the bit clear, where nothing waits."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    figures = {}
    await lock_at(harness, 16)
    harness.check("hold low at lock", not harness.outputs["hold"])
    harness.check("hold fell with locked rising", harness.hold_falls and harness.locked_rises
                  and harness.hold_falls[-1] == harness.locked_rises[-1], (harness.hold_falls, harness.locked_rises))
    for divisor in (20, 24, 17):
        await harness.write(BAND_PAGE + divisor - 16, 0x80 | stored_band(blocks, divisor))

    # FROM LOCK
    rises = len(harness.hold_rises)
    cycles = await change_cycles(harness, 20)
    change = harness.held_changes[-1] if harness.held_changes else None
    harness.check("hold rises at the edge that takes the write", len(harness.hold_rises) == rises + 1
                  and harness.hold_rises[-1] == harness.cycle_count - cycles, harness.hold_rises[rises:])
    harness.check("change three edges after the hold, on held", change is not None
                  and change[2] == registers.HOLD_LATENCY_CYCLES and not change[3], change)
    figures["change_after_write_held_cycles"] = cycles
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20", locked)
    harness.check("hold fell with locked rising", harness.hold_falls[-1] == harness.locked_rises[-1],
                  (harness.hold_falls[-3:], harness.locked_rises[-3:]))

    # IN A RELOCK, ALREADY HELD
    harness.case = "held_divisor_in_relock"
    await harness.write(DIVISOR, 24)
    await harness.run(registers.HOLD_LATENCY_CYCLES + registers.PRESET_CYCLES + 10)
    rises = len(harness.hold_rises)
    cycles = await change_cycles(harness, 17)
    harness.check("held: the change at the edge after the request", cycles == 1 and len(harness.hold_rises) == rises,
                  f"{cycles} cycles, {len(harness.hold_rises) - rises} rises")
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 17", locked and harness.releases[-1][1:] == (stored_band(blocks, 17), 17),
                  harness.releases[-2:])
    sources = {entry[1] for entry in harness.clock_out}
    harness.check("the ring reached clk_out", "ring" in sources, sources)

    # HOLD BIT CLEAR
    harness.case = "unheld_divisor_change"
    await harness.set_mode(hold=False)
    await harness.run(2)
    harness.check("hold low with the bit clear", not harness.outputs["hold"])
    rises = len(harness.hold_rises)
    written = harness.cycle_count
    cycles = await change_cycles(harness, 20)
    harness.check("nothing waits: the change at the edge after the request", cycles == 1, cycles)
    figures["change_after_write_unheld_cycles"] = cycles
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20", locked)
    harness.check("hold never rose", len(harness.hold_rises) == rises, harness.hold_rises[rises:])
    # the unheld output carries the relock, which the held one never shows
    relock = [entry for entry in harness.clock_out
              if written < entry[0] < harness.locked_rises[-1] and entry[1] == "ring" and entry[3] == 20]
    harness.check("the relocking ring at clk_out", relock, harness.clock_out[-3:])
    await harness.set_mode(hold=True)
    common_checks(harness, searches=1, releases=5)
    return figures


async def hold_timeout(harness):
    """A ring that never turns the post-divider's enables off: the change comes after the time-out."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    await lock_at(harness, 16)
    await harness.write(BAND_PAGE + 4, 0x80 | stored_band(blocks, 20))
    harness.held_stuck = True
    cycles = await change_cycles(harness, 20)
    change = harness.held_changes[-1] if harness.held_changes else None
    harness.check("change after the time-out", change is not None
                  and change[2] == registers.HOLD_TIMEOUT_CYCLES and change[3], change)
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20", locked)
    harness.held_stuck = False
    common_checks(harness, searches=1, releases=2)
    return {"change_after_write_cycles": cycles}


async def power_down_in_search(harness):
    """Power-down at the third decision of the first search, 2 us down, then a wake with no stored
    band: a search."""
    await harness.reset()
    await harness.begin(corner_blocks("tt"))
    figures = {}
    loads = await harness.run(registers.BIAS_WAIT_CYCLES + SEARCH_CYCLES,
                              lambda: harness.open_search is not None and len(harness.open_search.loads) == 3)
    harness.check("third decision", loads)
    band = harness.outputs["band"]
    await harness.set_mode(power_down=True)
    written = harness.cycle_count
    down = await harness.run(registers.HOLD_TIMEOUT_CYCLES + 4, lambda: harness.outputs["pd"])
    harness.check("pd after held", down and harness.outputs["preset"] and harness.outputs["hold"]
                  and not harness.outputs["locked"], harness.outputs)
    figures["pd_after_write_cycles"] = harness.cycle_count - written
    harness.check("band kept until pd", all(entry[2] in (None, band) for entry in harness.clock_out[-3:]))
    edges = len(harness.plant.divider_edges)
    await harness.run(500)
    harness.check("div_out stopped", len(harness.plant.divider_edges) - edges <= 2,
                  len(harness.plant.divider_edges) - edges)
    harness.check("search cut short", len(harness.aborted) == 1 and not harness.searches,
                  f"{len(harness.aborted)} aborted, {len(harness.searches)} whole")
    await harness.set_mode(power_down=False)
    woken = harness.cycle_count
    searching = await harness.run(registers.WAKE_WAIT_CYCLES + 8, lambda: harness.open_search is not None)
    harness.check("search after the wake wait", searching
                  and harness.cycle_count - woken >= registers.WAKE_WAIT_CYCLES, harness.cycle_count - woken)
    figures["search_after_wake_cycles"] = harness.cycle_count - woken
    locked = await harness.run(SEARCH_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked", locked)
    common_checks(harness, searches=1, releases=1)
    figures["wake_to_locked_us"] = microseconds(harness.cycle_count - woken)
    return figures


async def bypass_in_relock(harness):
    """Bypass set in a relock: clk_out carries the reference, the relock runs as before; cleared after
    lock: the ring again. An N change under bypass does not wait on the bypassed output."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    figures = {}
    await lock_at(harness, 16)
    for divisor in (20, 24):
        await harness.write(BAND_PAGE + divisor - 16, 0x80 | stored_band(blocks, divisor))
    releases = len(harness.releases)
    await harness.write(DIVISOR, 20)
    await harness.run(4)
    await harness.set_mode(bypass=True)
    mark = len(harness.clock_out)
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 20 in bypass", locked and len(harness.releases) == releases + 1
                  and harness.releases[-1][1:] == (stored_band(blocks, 20), 20), harness.releases[releases:])
    harness.check("the reference at clk_out", harness.clock_out[-1][1] == "reference", harness.clock_out[-2:])
    harness.check("no ring at clk_out in bypass", all(entry[1] != "ring" for entry in harness.clock_out[mark:]),
                  harness.clock_out[mark:])
    await harness.run(4)
    harness.check("held high in bypass", harness._internal("held") == 1)

    # N CHANGE UNDER BYPASS
    cycles = await change_cycles(harness, 24)
    change = harness.held_changes[-1] if harness.held_changes else None
    harness.check("bypassed: no wait past the hold's latency", change is not None
                  and change[2] == registers.HOLD_LATENCY_CYCLES, change)
    figures["change_after_write_cycles"] = cycles
    locked = await harness.run(2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.check("locked at N = 24", locked)
    await harness.set_mode(bypass=False)
    await harness.run(4)
    harness.check("the ring at clk_out after bypass", harness.clock_out[-1][1:3] == ("ring", stored_band(blocks, 24)),
                  harness.clock_out[-2:])

    # POST-DIVIDER
    releases = len(harness.releases)
    for code in (1, 2, 3, 0):
        await harness.set_mode(post=code)
        await harness.run(2)
        harness.check(f"post {code}: the ring divided by {registers.POST_RATIOS[code]}",
                      harness.outputs["post"] == code
                      and harness.clock_out[-1][1:] == ("ring", stored_band(blocks, 24), 24,
                                                        registers.POST_RATIOS[code]), harness.clock_out[-1])
    harness.check("post changes nothing else", harness.outputs["locked"] and len(harness.releases) == releases)
    common_checks(harness, searches=1, releases=3)
    return figures


async def power_down_watchdogs(harness, corner="ss"):
    """Lock at N = 24, power down for 4 us, wake: no watchdog armed or set in power-down or the wake,
    and a wake from the stored band with no search."""
    await harness.reset()
    blocks = corner_blocks(corner)
    await harness.begin(blocks)
    figures = {}
    await lock_at(harness, 24)
    await holds(harness, 40)
    stored = harness.releases[-1][1] if harness.releases else None
    searches, releases = len(harness.searches), len(harness.releases)
    await harness.set_mode(power_down=True)
    written = harness.cycle_count
    down = await harness.run(registers.HOLD_TIMEOUT_CYCLES + 4, lambda: harness.outputs["pd"])
    harness.check("pd", down)
    figures["pd_after_write_cycles"] = harness.cycle_count - written
    await harness.run(1000)
    status = await harness.status()
    harness.check("no watchdog in status", not status["reference_lost"] and not status["feedback_lost"], status)
    await harness.set_mode(power_down=False)
    woken = harness.cycle_count
    locked = await harness.run(registers.WAKE_WAIT_CYCLES + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked after the wake", locked)
    harness.check("no search: one release on the stored band", len(harness.searches) == searches
                  and len(harness.releases) == releases + 1 and harness.releases[-1][1:] == (stored, 24),
                  harness.releases[releases:])
    harness.check("released after the wake wait", harness.releases
                  and harness.releases[-1][0] - woken >= registers.WAKE_WAIT_CYCLES + registers.PRESET_CYCLES,
                  harness.releases[-1][0] - woken if harness.releases else None)
    figures["wake_ns"] = 4 * (harness.cycle_count - woken)
    figures["wake_wait_ns"] = 4 * registers.WAKE_WAIT_CYCLES
    common_checks(harness, searches=1, releases=2)
    return figures


async def wake_stale(harness):
    """The ring 10% slower after power-down, the stored band out of reach: the capture time-out, the
    recovery search, its band stored, locked."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    await lock_at(harness, 24)
    stored = harness.releases[-1][1] if harness.releases else 0
    await harness.set_mode(power_down=True)
    await harness.run(100)
    harness.plant.frequency_scale = 0.90
    reach_pct = band_frequency(blocks, stored, scale=0.90) * reach(blocks, stored)[1] / (24 * REFERENCE_HZ) - 1
    harness.check("stored band out of reach", reach_pct < 0, f"{100 * reach_pct:+.2f}%")
    searches, releases, rises = len(harness.searches), len(harness.releases), len(harness.locked_rises)
    await harness.set_mode(power_down=False)
    woken = harness.cycle_count
    locked = await harness.run(registers.WAKE_WAIT_CYCLES + registers.LOCK_CAPTURE_CYCLES + SEARCH_CYCLES
                               + 2 * LOCK_LIMIT, lambda: harness.outputs["locked"])
    harness.finish_searches()
    harness.check("locked after the recovery search", locked and len(harness.searches) == searches + 1,
                  f"{len(harness.searches) - searches} searches")
    harness.check("stale release, then search", len(harness.releases) == releases + 2
                  and harness.releases[releases][1] == stored, harness.releases[releases:])
    harness.check("no lock from the stale band", len(harness.locked_rises) == rises + 1)
    entry = await harness.read(BAND_PAGE + 8)
    harness.check("band stored again", entry >> 7 and (entry & 63) == harness.releases[-1][1],
                  f"entry {entry:#04x}, released {harness.releases[-1][1]}")
    common_checks(harness, searches=2, releases=3)
    return {"stale_reach_pct": round(100 * reach_pct, 2), "wake_to_locked_us": microseconds(harness.cycle_count - woken)}


async def reference_lost_held(harness):
    """Hold bit set: the reference stops after lock, where the hold rises at once, and in a relock,
    where it is already high; each return searches and locks, the hold falling with locked."""
    await harness.reset()
    blocks = corner_blocks("tt")
    await harness.begin(blocks)
    await lock_at(harness, 16)
    await holds(harness, 40)
    figures = await harness.stop_reference(500, high=False)
    harness.check("hold high with reference_lost", figures["hold_high_ns"] is not None
                  and figures["reference_lost_ns"] is not None
                  and figures["hold_high_ns"] <= figures["reference_lost_ns"], figures)
    await reference_return(harness, figures, retry_count(harness))
    harness.check("hold fell with locked rising", harness.hold_falls[-1] == harness.locked_rises[-1])

    # IN A RELOCK
    harness.case = "reference_lost_in_relock"
    await harness.write(BAND_PAGE + 8, 0x80 | stored_band(blocks, 24))
    await harness.write(DIVISOR, 24)
    await harness.run(registers.HOLD_LATENCY_CYCLES + registers.PRESET_CYCLES + 10)
    harness.check("relocking under the hold", harness.outputs["hold"] and not harness.outputs["locked"])
    rises = len(harness.hold_rises)
    stopped = await harness.stop_reference(500, high=True)
    harness.check("reference_lost set", stopped["reference_lost_ns"] is not None, stopped)
    await reference_return(harness, stopped, retry_count(harness))
    harness.check("hold high throughout, then fell with locked", len(harness.hold_rises) == rises
                  and harness.hold_falls[-1] == harness.locked_rises[-1], harness.hold_rises[rises:])
    common_checks(harness, searches=3, releases=4, watchdogs=("reference_lost",))
    return {"hold_high_ns": figures["hold_high_ns"], "reference_lost_ns": figures["reference_lost_ns"]}


async def run_case(dut, name, body):
    record = results()
    harness = Harness(dut, record, name, CLOCK)
    start = time.process_time()
    try:
        figures = await body(harness)
        mode_checks(harness)
    except Exception as error:  # a case that cannot finish counts as a failure and the next one runs
        record.check(name, "ran to the end", False, f"{type(error).__name__}: {error}")
        cocotb.log.error(traceback.format_exc())
        figures = {}
    figures = dict(figures or {})
    figures["hold_latencies"] = sorted({entry[2] for entry in harness.held_changes})
    figures["still_cycles_max"], figures["still_edges_max"] = harness.still_max
    figures["cycles"] = harness.cycle_count
    figures["cpu_s"] = round(time.process_time() - start, 2)
    record.cases[name] = figures
    record.write()


@cocotb.test()
async def controller_cases(dut):
    global CLOCK
    CLOCK = Clock(dut.clk, 4, unit="ns")
    CLOCK.start()
    results().expected_cases = [name for name, _ in CASES]
    results().write()
    for name, body in CASES:
        await run_case(dut, name, body)


# each case at one corner or more; the tables' corner is named in the case
CASES = (
    ("cold_start_tt", lambda harness: cold_start(harness, "tt")),
    ("cold_start_ss", lambda harness: cold_start(harness, "ss")),
    ("cold_start_ff", lambda harness: cold_start(harness, "ff")),
    ("bias_settling", bias_settling),
    ("search_errors", search_errors),
    ("end_code_low", end_code_low),
    ("end_code_high", end_code_high),
    ("neighbour_retry", neighbour_retry),
    ("unreachable", unreachable),
    ("past_band_zero", past_band_zero),
    ("calibrated_changes", calibrated_changes),
    ("interrupted", interrupted),
    ("reference_stopped", reference_stopped),
    ("reference_stopped_slow_band", reference_stopped_slow_band),
    ("feedback_stopped", feedback_stopped),
    ("watchdogs_quiet", watchdogs_quiet),
    ("offset_die_tt", lambda harness: offset_die(harness, "tt", 4)),
    ("offset_die_ff", lambda harness: offset_die(harness, "ff", -4)),
    ("held_divisor_change", held_divisor_change),
    ("hold_timeout", hold_timeout),
    ("power_down_in_search", power_down_in_search),
    ("bypass_in_relock", bypass_in_relock),
    ("power_down_watchdogs", power_down_watchdogs),
    ("wake_stale", wake_stale),
    ("reference_lost_held", reference_lost_held),
)
