from pathlib import Path

import numpy as np
import pytest

from lomswallowpll import postdiv
from lomswallowpll.loop import read_waveforms
from lomswallowpll.spice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
CORNER = {"vdd": 0.7}
RING_HZ = 8.4e9
STEP_S = 0.5e-12


# SYNTHETIC RUN

def square(times, period, offset=0.0):
    """1 for the first half of each period from offset, 0 for the second."""
    return (np.mod(times - offset, period) < period / 2).astype(float)


def first_fall(period, after, offset=0.0):
    """The first falling edge of square(period, offset) after a time."""
    return offset + (np.floor((after - offset) / period) + 1) * period - period / 2


def synthetic_run(plan, runt_at=None, drop_rise_at=None):
    """Waveforms of a glitch-free post-divider that follows plan: each clock enabled and disabled at
    its own falling edge, the output low in between."""
    period = 1 / RING_HZ
    reference = 1 / postdiv.REFERENCE_HZ
    times = np.arange(0, plan["stop"], STEP_S)
    ring = square(times, period)
    # the reference starts high and falls first at REFERENCE_FALL_S
    ref = square(times, reference, postdiv.REFERENCE_FALL_S - reference / 2)
    clocks = {1: ring, 2: square(times, 2 * period), 4: square(times, 4 * period), "reference": ref}
    offsets = {1: 0.0, 2: 0.0, 4: 0.0, "reference": postdiv.REFERENCE_FALL_S - reference / 2}
    periods = {1: period, 2: 2 * period, 4: 4 * period, "reference": reference}
    spans = []
    starts = {1: postdiv.REFERENCE_FALL_S + reference, 2: plan["post0"] + 2 * period,
              4: plan["post1"] + 4 * period, "reference": plan["bypass"] + 12 * period + reference}
    ends = {1: plan["post0"], 2: plan["post1"], 4: plan["bypass"], "reference": plan["stop"] + reference}
    for key in (1, 2, 4, "reference"):
        begin = first_fall(periods[key], starts[key], offsets[key])
        end = first_fall(periods[key], ends[key], offsets[key])
        spans.append((key, begin, end))
    out = np.zeros_like(times)
    for key, begin, end in spans:
        inside = (times >= begin) & (times < end)
        out[inside] = clocks[key][inside]
    if runt_at is not None:
        out[(times >= runt_at) & (times < runt_at + 10e-12)] = 1.0
    if drop_rise_at is not None:
        index = np.argmin(np.abs(times - drop_rise_at))
        out[index - int(period / STEP_S):index + int(period / STEP_S)] = 0.0
    volts = CORNER["vdd"]
    return {"time": times, "ring": ring * volts, "ref_in": ref * volts, "post_out": out * volts,
            "stub_end": (1 - out) * volts, "held": np.zeros_like(times)}


@pytest.fixture(scope="module")
def plan():
    return postdiv.timeline(RING_HZ)


# TIMELINE

def test_timeline_orders_changes_and_windows(plan):
    assert plan["pd"] < plan["post0"] < plan["post1"] < plan["bypass"] < plan["stop"]
    starts = [start for _, start, _ in plan["windows"]]
    assert starts == sorted(starts)
    for _, start, stop in plan["windows"]:
        assert start < stop
    period = 1 / RING_HZ
    assert np.mod(plan["post0"] / period, 1) == pytest.approx(postdiv.POST_PHASE)
    assert np.mod(plan["bypass"] / period, 1) == pytest.approx(postdiv.BYPASS_PHASE)


def test_deck_params_step_is_fifty_a_cycle(plan):
    params = postdiv.deck_params(plan, RING_HZ)
    assert float(params["tmax"]) == pytest.approx(1 / (50 * RING_HZ), rel=1e-3)
    assert float(params["tstop"]) == pytest.approx(plan["stop"])


# MEASURES

def test_glitch_free_run_reads_clean(plan):
    found = postdiv.measure(synthetic_run(plan), CORNER, plan)
    assert found["miscounts"] == 0
    assert found["pulse_ratio"] >= 1
    assert found["duty_error_pct"] < 1
    assert found["counts"][2] == [2] * len(found["counts"][2])


def test_runt_at_a_change_fails_the_ratio(plan):
    # a 10 ps pulse in the low gap after the /1 to /2 change
    found = postdiv.measure(synthetic_run(plan, runt_at=plan["post0"] + 0.5 / RING_HZ), CORNER, plan)
    assert found["pulse_ratio"] < 1


def test_missing_edge_is_a_miscount(plan):
    _, start, stop = plan["windows"][0]
    found = postdiv.measure(synthetic_run(plan, drop_rise_at=(start + stop) / 2), CORNER, plan)
    assert found["miscounts"] > 0


def test_window_with_one_rise_counts_a_miss():
    rises = np.array([1e-9])
    assert postdiv.window_counts(rises, np.arange(0, 2e-9, 1e-10), 1, 0, 2e-9)[0] == 1


def test_pulses_pair_each_edge_with_the_next():
    times = np.linspace(0, 1e-9, 101)
    values = np.where(times < 0.5e-9, 0.0, 0.7)
    values[10] = 0.7  # a one-point pulse before the step
    found = postdiv.pulses(times, values, 0.35)
    assert [kind for *_, kind in found] == [1, 0]


def test_output_that_does_not_swing_fails(plan):
    waves = synthetic_run(plan)
    waves["post_out"] = np.zeros_like(waves["post_out"])
    with pytest.raises(BenchError):
        postdiv.measure(waves, CORNER, plan)


@pytest.mark.parametrize("name", ["postdiv_waves_short_row.txt", "postdiv_waves_garbled.txt"])
def test_unreadable_record_fails(name):
    with pytest.raises(BenchError):
        read_waveforms(CASES / name, postdiv.COLUMNS)


# HELD OUTPUT

def test_hold_schedule_waits_the_latency_and_releases_after_the_search():
    schedule = postdiv.hold_schedule()
    reference = 1 / postdiv.HOLD_REFERENCE_HZ
    assert schedule["held_step"] - schedule["hold"] == pytest.approx(postdiv.HOLD_LATENCY_CYCLES * reference)
    held = [band for moment, band in schedule["changes"] if schedule["hold"] < moment < schedule["release"]]
    assert held == [postdiv.STEP_BAND, *postdiv.SEARCH_TRIALS, postdiv.FINAL_BAND]
    # hold and release on the controller's edges
    for moment in (schedule["hold"], schedule["release"]):
        cycles = (moment - postdiv.CLOCK_TO_Q_S - postdiv.HOLD_REFERENCE_EDGE_S) / reference
        assert cycles == pytest.approx(round(cycles))


def test_band_sources_step_each_bit_at_its_changes():
    text = postdiv.band_sources([(0.0, 34), (1e-9, 10), (2e-9, 11)])
    lines = text.splitlines()
    assert len(lines) == 6
    # 34 = 100010, 10 = 001010, 11 = 001011
    assert lines[0] == "vband0 band0 0 pwl(0 {0*vdd} 2e-09 {0*vdd} 2.02e-09 {1*vdd})"
    assert lines[1] == "vband1 band1 0 pwl(0 {1*vdd})"
    assert "1e-09 {1*vdd} 1.02e-09 {0*vdd}" in lines[5]


def held_run(schedule, periods, leak_during_hold=False):
    """Waveforms of a ring whose period follows its band, passed to the output but while held."""
    times = np.arange(0, schedule["stop"], 1e-12)
    moments = np.array([moment for moment, _ in schedule["changes"]])
    bands = [band for _, band in schedule["changes"]]
    period = np.array([periods[bands[np.searchsorted(moments, t, side="right") - 1]] for t in times])
    phase = np.cumsum(1e-12 / period)
    ring = (np.mod(phase, 1) < 0.5).astype(float)
    holding = (times >= schedule["hold"]) & (times < schedule["release"])
    # the enable drops and returns on the ring's falling edge: the output keeps whole cycles
    cycle = np.floor(phase)
    first, last = cycle[np.argmax(holding)], cycle[np.argmax(times >= schedule["release"])]
    gated = (cycle >= first + 1) & (cycle <= last + 1)
    out = ring.copy() if leak_during_hold else np.where(gated, 0.0, ring)
    held = np.where(gated, 1.0, 0.0)
    volts = CORNER["vdd"]
    return {"time": times, "ring": ring * volts, "ref_in": np.zeros_like(times), "post_out": out * volts,
            "stub_end": (1 - out) * volts, "held": held * volts, "hold": holding * volts,
            "band0": np.zeros_like(times)}


def test_hold_figures_read_the_search_unheld_and_nothing_held():
    schedule = postdiv.hold_schedule()
    periods = {34: 250e-12, 10: 166e-12, 32: 242e-12, 16: 186e-12, 24: 215e-12, 28: 230e-12,
               30: 238e-12, 29: 234e-12}
    found = postdiv.hold_figures(held_run(schedule, periods), CORNER, schedule)
    assert found["target_period_ps"] == pytest.approx(234, abs=1)
    assert found["unheld_shortest_period_ps"] < 190
    assert found["held_shortest_period_ps"] == pytest.approx(234, abs=1.5)
    assert found["held_output_rises"] == 0
    assert found["held_before_change"] == 1
    leaking = postdiv.hold_figures(held_run(schedule, periods, leak_during_hold=True), CORNER, schedule)
    assert leaking["held_output_rises"] > 0
    assert leaking["held_shortest_period_ps"] < 190
