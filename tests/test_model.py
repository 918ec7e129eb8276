import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from lomswallowpll import model, model_bench, spice

CASES = Path(__file__).parent / "cases"
REFERENCE = 250e6


def ring(gain_per_volt=0.23, vmid=0.35):
    controls = np.array([vmid - 0.12, vmid - 0.06, vmid, vmid + 0.06, vmid + 0.12])
    centre = {code: 7.9e9 / (1 + 0.03 * code) for code in range(64)}
    curves = {code: [centre[code] * (1 + gain_per_volt * (control - vmid)) for control in controls]
              for code in range(0, 64, 4)}
    return model.RingTable(controls=controls, frequencies=curves, centre=centre, centre_control=vmid)


def blocks(offset=0.0, **changes):
    values = dict(ring=ring(), pump_up_a={21: 52.5e-6}, pump_down_a={21: 52.5e-6}, resistor_ohm=8e3,
                  c1_farad=8e-12, c2_farad=181e-15, vmid=0.35, vdd=0.7, static_offset_s=offset,
                  load_latency_cycles=25.1, load_latency_by_divisor={16: 17.4, 19: 20.3, 24: 25.1},
                  bias_start_s=11e-9)
    values.update(changes)
    return model.Blocks(**values)


# LINEAR ANALYSIS

def second_order(pump, resistor, c1, gain, divisor):
    """Crossover, phase margin and -3 dB bandwidth of the type-II loop with C2 and delay dropped."""
    k = pump * gain / (divisor * c1)
    tau = resistor * c1
    crossover = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    natural = math.sqrt(k)
    zeta = k * tau / (2 * natural)
    spread = 1 + 2 * zeta ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    return crossover / (2 * math.pi), math.degrees(math.atan(crossover * tau)), bandwidth / (2 * math.pi)


def test_bandwidth_and_margin_match_the_second_order_loop():
    loop = model.LoopParameters(pump_a=50e-6, resistor_ohm=8e3, c1_farad=8e-12, c2_farad=1e-18,
                                ring_hz_per_v=1.4e9, divisor=24, reference_hz=1e15)
    crossover, margin, bandwidth = second_order(50e-6, 8e3, 8e-12, 1.4e9, 24)
    assert model.crossover_hz(loop) == pytest.approx(crossover, rel=2e-3)
    assert model.phase_margin_deg(loop) == pytest.approx(margin, abs=0.1)
    assert model.bandwidth_hz(loop) == pytest.approx(bandwidth, rel=2e-3)


def test_sample_delay_takes_half_a_reference_period_from_the_margin():
    loop = model.LoopParameters(pump_a=50e-6, resistor_ohm=8e3, c1_farad=8e-12, c2_farad=1e-18,
                                ring_hz_per_v=1.4e9, divisor=24, reference_hz=REFERENCE)
    crossover, margin, _ = second_order(50e-6, 8e3, 8e-12, 1.4e9, 24)
    delay = math.degrees(2 * math.pi * crossover * 0.5 / REFERENCE)
    assert model.phase_margin_deg(loop) == pytest.approx(margin - delay, abs=0.1)


def test_margin_stays_continuous_past_minus_180_degrees():
    # a long delay drives the phase below -180 degrees at crossover: the margin must go negative
    loop = model.LoopParameters(pump_a=50e-6, resistor_ohm=8e3, c1_farad=8e-12, c2_farad=1e-18,
                                ring_hz_per_v=1.4e9, divisor=24, reference_hz=5e6)
    assert model.phase_margin_deg(loop) < 0


def test_doubling_the_pump_raises_the_bandwidth():
    one = model.LoopParameters(50e-6, 8e3, 8e-12, 180e-15, 1.4e9, 24)
    two = model.LoopParameters(100e-6, 8e3, 8e-12, 180e-15, 1.4e9, 24)
    assert model.bandwidth_hz(two) > 1.5 * model.bandwidth_hz(one)


# FILTER

@pytest.mark.parametrize("current", [52e-6, -37e-6, 0.0])
def test_filter_update_matches_fine_integration(current):
    plant = model.Plant(blocks(), band=10, code=21, divisor=24, control=0.36, zero=0.33)
    c1, c2, resistor = 8e-12, 181e-15, 8e3

    def slope(_, state):
        control, zero = state
        through = (control - zero) / resistor
        return [(current - through) / c2, through / c1]

    duration = 2.7e-9
    exact = plant._state_after(current, duration)
    fine = solve_ivp(slope, (0, duration), [0.36, 0.33], method="Radau", rtol=1e-10, atol=1e-12)
    assert exact[0] == pytest.approx(fine.y[0, -1], abs=1e-7)
    assert exact[1] == pytest.approx(fine.y[1, -1], abs=1e-7)


# PLANT

@pytest.mark.parametrize("offset", [0.0, 3e-12, -2e-12])
@pytest.mark.parametrize("start", [150e-12, -150e-12])
def test_plant_locks_from_a_phase_step(offset, start):
    setup = blocks(offset)
    band = 10
    control = setup.ring.lock_control(band, 24 * REFERENCE)
    assert control is not None
    plant = model.Plant(setup, band=band, code=21, divisor=24, control=control,
                        first_edge_s=start)
    for _ in range(250):
        plant.step()
    _, errors = plant.phase_errors()
    assert errors[0] == pytest.approx(start, abs=2e-12)
    # the first correction has the right sign, and the end sits at the static offset
    assert abs(errors[3]) < abs(errors[0])
    assert np.all(np.abs(errors[-20:] - offset) < 0.2e-12)


def test_search_ends_on_the_nearest_band():
    setup = blocks(load_latency_cycles=24.0, load_latency_by_divisor={})
    plant = model.Plant(setup, band=0, code=21, divisor=24, bypass=True)
    plant.preset = True
    band = model.search(plant, 24)
    target = 24 * REFERENCE
    nearest = min(range(64), key=lambda code: abs(setup.ring.centre[code] - target))
    assert band == nearest


# BLOCK TABLES

def test_blocks_survive_their_json():
    setup = blocks(2e-12, pump_table={21: [[0.2, 0.35, 0.5], [50e-6, 52e-6, 49e-6], [51e-6, 52e-6, 53e-6]]})
    again = model.Blocks.from_json(setup.to_json())
    assert again.static_offset_s == setup.static_offset_s
    assert again.ring.frequency(13, 0.4) == pytest.approx(setup.ring.frequency(13, 0.4))
    assert again.pump_current(21, 0.5) == pytest.approx((49e-6, 53e-6))
    assert again.latency(19) == 20.3
    assert again.latency(20) == pytest.approx(20 + (1.4 + 1.3 + 1.1) / 3)


@pytest.mark.parametrize("name", ["blocks_garbled.json", "blocks_missing_ring.json", "blocks_negative_gain.json",
                                  "blocks_empty.json"])
def test_garbled_block_tables_fail(name):
    with pytest.raises(ValueError):
        model.Blocks.from_json((CASES / name).read_text())


def test_ring_table_with_a_missing_point_fails():
    with pytest.raises(ValueError):
        model.RingTable(controls=np.array([0.2, 0.35, 0.5]), frequencies={0: [5e9, 6e9]})


def test_ring_results_with_a_missing_measure_fail():
    results = {"control_low": 0.27, "control_high": 0.43, "f_low_7": 5e9, "uneven_low_7": 0.001}
    with pytest.raises(spice.BenchError):
        model_bench.ring_curves([7], {7: 5.1e9}, 0.35, results)


def test_ring_reading_with_uneven_periods_fails():
    # ff, band 35 at vmid - 80 mV: a rise just after td read 90 ps early
    results = {"control_low": 0.29, "control_high": 0.45, "f_low_35": 4.6e9, "f_high_35": 5.0e9,
               "uneven_low_35": 0.001, "uneven_high_35": 0.001}
    controls, curves = model_bench.ring_curves([35], {35: 4.8e9}, 0.37, results)
    assert list(controls) == pytest.approx([0.29, 0.37, 0.45])
    assert curves[35] == pytest.approx([4.6e9, 4.8e9, 5.0e9])
    results["uneven_low_35"] = 0.4
    with pytest.raises(spice.BenchError):
        model_bench.ring_curves([35], {35: 4.8e9}, 0.37, results)
    del results["uneven_low_35"]
    with pytest.raises(spice.BenchError):
        model_bench.ring_curves([35], {35: 4.8e9}, 0.37, results)


def sweep_results(last, first_frequency=7.9e9, step=0.03):
    results = {"vmid": 0.35}
    for code in range(last + 1):
        results[f"f_vmid_{code}"] = first_frequency / (1 + step * code)
        results[f"uneven_vmid_{code}"] = 0.001
    return results


def test_sweep_ends_two_bands_below_the_floor():
    floor = 3.92e9
    results = sweep_results(35)
    below = [code for code in range(36) if results[f"f_vmid_{code}"] < floor]
    results = sweep_results(below[1])
    centre, vmid = model_bench.ring_centre(results, floor)
    assert sorted(centre) == list(range(below[1] + 1)) and vmid == 0.35
    # stopped early, with a gap, or not from band 0
    with pytest.raises(spice.BenchError):
        model_bench.ring_centre(sweep_results(below[0]), floor)
    gapped = sweep_results(below[1])
    del gapped["f_vmid_5"]
    with pytest.raises(spice.BenchError):
        model_bench.ring_centre(gapped, floor)
    assert sorted(model_bench.ring_centre(sweep_results(63), floor)[0]) == list(range(64))


def test_search_path_reads_unswept_bands_as_slow():
    centre = {code: 7.9e9 / (1 + 0.03 * code) for code in range(64)}
    target = 4.9e9
    full_band, full_path = model_bench.search_path(centre, target)
    assert centre[full_band + 1] < target < centre[full_band] or centre[full_band - 1] > target > centre[full_band]
    swept = {code: value for code, value in centre.items() if code <= 25}
    band, path = model_bench.search_path(swept, target)
    assert (band, path) == (full_band, full_path)
    assert 32 in path and 32 not in swept
    bands, unread = model_bench.lock_bands(swept, {16: 16.0, 24: 24.0})
    assert 32 in unread and all(code > 25 for code in unread)


def test_search_bias_takes_the_worst_n_in_both_orders():
    # 1 cycle over at N = 16 is 1 / 512, 4 cycles at N = 24 is 4 / 768, and N = 20 takes 2.5 / 640
    assert model_bench.search_bias({16: 17.0, 24: 28.0}) == pytest.approx(4 / 768)
    assert model_bench.search_bias({24: 28.0, 16: 17.0}) == pytest.approx(4 / 768)
    assert model_bench.search_bias({16: 13.0, 24: 25.0}) == pytest.approx(-3 / 512)
    assert model_bench.excess({16: 17.0, 24: 28.0}, 20) == pytest.approx(2.5)


def test_ring_table_refuses_a_band_not_read():
    table = model.RingTable(controls=np.array([0.27, 0.35, 0.43]), frequencies={7: [5.0e9, 5.1e9, 5.2e9]},
                            centre={7: 5.1e9, 8: 5.0e9}, centre_control=0.35)
    assert table.frequency(8, 0.35) == pytest.approx(5.0e9)
    with pytest.raises(model.UnmeasuredBand):
        table.frequency(9, 0.35)


def test_filter_values_scale_with_the_corner():
    cells = ".subckt pll_lf vdd vss vctrl vmid preset\nR1 vctrl zero {8k*rscale} m=1\n" \
            "C1 zero vss {8p*cscale} m=1\nC2 vctrl vss {180f*cscale} m=1\n.ends\n"
    resistor, c1, c2 = model_bench.filter_values(cells, {"rscale": 1.15, "cscale": 0.9})
    assert (resistor, c1, c2) == pytest.approx((9.2e3, 7.2e-12, 162e-15))
    with pytest.raises(spice.BenchError):
        model_bench.filter_values(cells.replace("C2 vctrl", "* vctrl"), {"rscale": 1, "cscale": 1})


# SEQUENCES

def test_relock_settles_and_an_unsettled_loop_reads_as_a_lower_bound(monkeypatch):
    setup = blocks(2e-12)
    bands = {divisor: min(range(64), key=lambda code: abs(setup.ring.centre[code] - divisor * REFERENCE))
             for divisor in (16, 24)}
    seconds, settled, locked = model.relock(setup, bands, 16, 24)
    assert settled and 100e-9 < seconds < 1e-6 and locked == []
    monkeypatch.setitem(model.registers.PUMP_CODES, 24, 1)
    seconds, settled, _ = model.relock(setup, bands, 16, 24, window_s=400e-9)
    assert not settled and seconds >= 400e-9


def test_worst_relock_pair_does_not_depend_on_order(monkeypatch):
    setup = blocks(2e-12)
    monkeypatch.setattr(model, "DIVISORS", (16, 24))
    one = model.evaluate(setup, pairs=[(16, 24), (24, 16)])
    two = model.evaluate(setup, pairs=[(24, 16), (16, 24)])
    assert one["relock_ns"] == two["relock_ns"]
    assert (one["relock_worst_from_n"], one["relock_worst_to_n"]) == (two["relock_worst_from_n"], two["relock_worst_to_n"])
    assert one["bw_min_mhz"] < one["bw_max_mhz"]


def test_parabola_reads_the_gain_through_a_point_read_low():
    controls = np.array([0.27, 0.35, 0.43])
    table = model.RingTable(controls=controls, frequencies={23: [4.40e9, 4.54e9, 4.82e9]}, shape="parabola")
    gain = (table.frequency(23, 0.36) - table.frequency(23, 0.34)) / 0.02
    assert gain == pytest.approx((4.82e9 - 4.40e9) / 0.16, rel=0.01)
    assert table.frequency(23, 0.27) == pytest.approx(4.40e9)


# LOCK RULE

PERIOD = 1 / REFERENCE


def feed_errors(monitor, errors, start=0):
    """Reference edges from start, each with one divider edge that far from it (None: no edge)."""
    for index, error in enumerate(errors):
        reference = (start + index) * PERIOD
        monitor.feed(reference, [] if error is None else [reference + error])


def test_corner_windows_read_four_sigma_either_way():
    entry = model.registers.WINDOW_BY_CORNER["tt"]
    windows = model.corner_windows("tt")
    width = entry["width_ps"] * 1e-12
    assert [window.width_s for window in windows] == pytest.approx([width, width])
    offsets = [(entry["mean_ps"] + sign * 4 * entry["sigma_ps"]) * 1e-12 for sign in (-1, 1)]
    assert sorted(window.offset_s for window in windows) == pytest.approx(offsets)
    with pytest.raises(ValueError, match="no lock window"):
        model.corner_windows("slow")


def test_locked_after_the_run_in_window_and_a_slip_restarts_it():
    cycles = model.registers.LOCK_IN_CYCLES
    monitor = model.LockMonitor(model.LockWindow(60e-12), 0.0, -0.5 * PERIOD, PERIOD)
    feed_errors(monitor, [30e-12] * (cycles - 1) + [None] + [30e-12] * (cycles - 1))
    assert not monitor.locked
    feed_errors(monitor, [30e-12], start=2 * cycles)
    assert monitor.locked
    # seen one cycle after the pair, then through the synchroniser
    assert monitor.locked_at == pytest.approx((2 * cycles + 1 + model.WINDOW_SYNC_CYCLES) * PERIOD)


def test_window_offset_and_static_offset_move_the_reading():
    cycles = model.registers.LOCK_IN_CYCLES
    # the error from the lock point is 20 ps, and the reading at lock 48 ps: 68 ps is outside 60 ps
    monitor = model.LockMonitor(model.LockWindow(60e-12, 48e-12), 5e-12, -0.5 * PERIOD, PERIOD)
    feed_errors(monitor, [25e-12] * (cycles + 5))
    assert not monitor.locked
    monitor = model.LockMonitor(model.LockWindow(60e-12, -48e-12), 5e-12, -0.5 * PERIOD, PERIOD)
    feed_errors(monitor, [25e-12] * (cycles + 5))
    assert monitor.locked


def test_locked_drops_outside_twice_the_window_and_times_out_unlocked():
    cycles = model.registers.LOCK_IN_CYCLES
    out = model.registers.LOCK_OUT_CYCLES
    monitor = model.LockMonitor(model.LockWindow(60e-12), 0.0, -0.5 * PERIOD, PERIOD)
    feed_errors(monitor, [0.0] * cycles + [100e-12] * 10 + [130e-12] * (out - 1))
    assert monitor.locked
    feed_errors(monitor, [130e-12], start=cycles + 10 + out - 1)
    assert not monitor.locked and monitor.dropped == 1
    late = model.LockMonitor(model.LockWindow(60e-12), 0.0, -0.5 * PERIOD, PERIOD)
    feed_errors(late, [100e-12] * model.registers.LOCK_CAPTURE_CYCLES)
    assert late.timed_out and not late.locked


def test_edges_before_release_are_not_counted():
    cycles = model.registers.LOCK_IN_CYCLES
    monitor = model.LockMonitor(model.LockWindow(60e-12), 0.0, 9.5 * PERIOD, PERIOD)
    feed_errors(monitor, [0.0] * (cycles + 9))
    assert not monitor.locked
    feed_errors(monitor, [0.0], start=cycles + 9)
    assert monitor.locked


def test_relock_reports_locked_for_each_window():
    setup = blocks(2e-12)
    bands = {divisor: min(range(64), key=lambda code: abs(setup.ring.centre[code] - divisor * REFERENCE))
             for divisor in (16, 24)}
    windows = model.corner_windows("tt")
    seconds, settled, locked = model.relock(setup, bands, 16, 24, windows=windows)
    assert settled and len(locked) == 2
    assert all(value is not None and 50e-9 < value < 1e-6 for value in locked)


def test_a_window_that_never_holds_the_loop_times_out_after_its_retries():
    setup = blocks(0.0)
    bands = {divisor: min(range(64), key=lambda code: abs(setup.ring.centre[code] - divisor * REFERENCE))
             for divisor in (16, 24)}
    _, settled, locked = model.relock(setup, bands, 16, 24, windows=[model.LockWindow(10e-12, 100e-12)])
    assert settled and locked == [None]


def test_coarse_decisions_count_fewer_edges(monkeypatch):
    monkeypatch.setattr(model.registers, "SEARCH_COARSE_DECISIONS", 3)
    monkeypatch.setattr(model.registers, "SEARCH_COARSE_EDGES", 8)
    monkeypatch.setattr(model.registers, "SEARCH_NEAREST_EDGES", 16)
    assert [model.decision_edges(index) for index in range(7)] == [8, 8, 8, 32, 32, 32, 16]
    thresholds = model_bench.thresholds({16: 17.0, 24: 25.0})[24]
    assert thresholds[0] == pytest.approx(6e9 * (1 + 1 / (8 * 24)))
    assert thresholds[5] == pytest.approx(6e9 * (1 + 1 / (32 * 24)))
    assert thresholds[6] == pytest.approx(6e9 * (1 + 1 / (16 * 24)))


def test_sweep_starts_two_bands_before_the_top_target():
    centre = {code: 7.9e9 / (1 + 0.03 * code) for code in range(64)}
    results = {f"f_vmid_{code}": centre[code] for code in model_bench.ANCHOR_BANDS}
    results.update({f"uneven_vmid_{code}": 0.001 for code in model_bench.ANCHOR_BANDS})
    top = 6.18e9
    first = model_bench.sweep_start(results, top)
    meets = min(code for code in range(64) if centre[code] < top)
    assert first in (meets - 3, meets - 2)
    swept = sweep_results(40)
    swept = {key: value for key, value in swept.items()
             if not key.startswith(("f_vmid_", "uneven_vmid_")) or int(key.rsplit("_", 1)[1]) >= first}
    centre_read, _ = model_bench.ring_centre(swept, 3.92e9, first)
    assert min(centre_read) == first
    with pytest.raises(spice.BenchError, match="not a run from band 0"):
        model_bench.ring_centre(swept, 3.92e9)
    results["f_vmid_32"] = results["f_vmid_16"] * 1.1
    with pytest.raises(spice.BenchError, match="not falling"):
        model_bench.sweep_start(results, top)


# HELD OUTPUT AND WAKE

def nearest_bands(setup, divisors=(16, 24)):
    return {divisor: min(range(64), key=lambda code: abs(setup.ring.centre[code] - divisor * REFERENCE))
            for divisor in divisors}


def test_a_steady_lock_reads_no_period_short():
    # a rate taken past a divider edge, where the pulse has already ended, once read 1.8% fast
    setup = blocks(2e-12)
    plant = model.locked_plant(setup, nearest_bands(setup)[24], 24)
    for _ in range(30):
        plant.step()
    assert all(ratio == pytest.approx(1, abs=1e-4) for _, ratio in plant.periods)
    assert model.shortfall_pct(plant) < 0.01


def test_shortfall_counts_only_the_spans_given():
    plant = SimpleNamespace(periods=[(0.0, 1.0), (4e-9, 1.25), (8e-9, 0.9), (12e-9, 1.01)])
    assert model.shortfall_pct(plant) == pytest.approx(20)
    assert model.shortfall_pct(plant, [(8e-9, math.inf)]) == pytest.approx(100 * (1 - 1 / 1.01))
    assert model.shortfall_pct(plant, [(0.0, 4e-9), (8e-9, 12e-9)]) == 0


def test_the_hold_delays_an_n_change_by_its_latency_and_keeps_the_unheld_figure():
    setup = blocks(2e-12)
    bands = nearest_bands(setup)
    held, unheld = {}, {}
    with_hold, settled, _ = model.relock(setup, bands, 16, 24, output=held)
    without, settled_too, _ = model.relock(setup, bands, 16, 24, hold=False, output=unheld)
    assert settled and settled_too
    latency = model.registers.HOLD_LATENCY_CYCLES / REFERENCE
    assert with_hold - without == pytest.approx(latency, abs=1e-12)
    # the plant holds its lock through the hold's edges, so the run without it is the same run
    assert held["unheld"] == pytest.approx(unheld["unheld"], rel=1e-6)
    assert unheld["unheld"] > 1 and held["held"] == []


def test_held_output_runs_only_while_locked():
    setup = blocks(2e-12)
    bands = nearest_bands(setup)
    output = {}
    _, _, locked = model.relock(setup, bands, 24, 16, windows=model.corner_windows("tt"), output=output)
    assert all(value is not None for value in locked)
    # the new band at the old control voltage runs fast, and none of it reaches the held output
    assert output["unheld"] > 1 and max(output["held"]) < 0.5


def test_locked_spans_end_the_hold_latency_after_a_drop():
    out = model.registers.LOCK_OUT_CYCLES
    cycles = model.registers.LOCK_IN_CYCLES
    monitor = model.LockMonitor(model.LockWindow(60e-12), 0.0, -0.5 * PERIOD, PERIOD)
    feed_errors(monitor, [0.0] * cycles + [130e-12] * out)
    (rise, end), = monitor.spans
    assert rise == monitor.locked_at
    latency = model.registers.HOLD_LATENCY_CYCLES
    assert end == pytest.approx((cycles + out + model.WINDOW_SYNC_CYCLES + latency) * PERIOD)


def test_loss_and_return_search_and_lock_again():
    setup = blocks(2e-12)
    bands = nearest_bands(setup)
    windows = model.corner_windows("tt")
    for run in (model.lost, model.reference_return):
        output = {}
        locked, settled = run(setup, bands, 24, windows, output=output)
        assert settled and all(value is not None and 0.6e-6 < value < 1.5e-6 for value in locked)
        # the search's trial bands reach only an unheld output
        assert output["unheld"] > 5 and max(output["held"]) < 0.5 and output["timeouts"] == 0


def test_the_reference_away_leaves_the_sink_on():
    setup = blocks(2e-12)
    plant = model.locked_plant(setup, nearest_bands(setup)[24], 24)
    plant.step()
    start = plant.control
    for _ in range(10):
        plant.coast(plant.period)
    assert plant.detector == -1 and plant.control < start - 0.1
    assert plant.control >= 0


def test_wake_locks_on_the_stored_band_and_searches_on_a_stale_one():
    setup = blocks(2e-12)
    bands = nearest_bands(setup)
    windows = model.corner_windows("tt")
    output = {}
    locked, _ = model.wake(setup, bands, 24, windows, output=output)
    wait = (model.registers.WAKE_WAIT_CYCLES + model.registers.PRESET_CYCLES) / REFERENCE
    assert all(value is not None and wait < value < wait + 600e-9 for value in locked)
    assert output["timeouts"] == 0
    stale = {}
    locked, _ = model.wake(setup, bands, 24, windows, band_scale=lambda band: 1.13, output=stale)
    capture = model.registers.LOCK_CAPTURE_CYCLES / REFERENCE
    assert stale["timeouts"] == 2 and all(value is not None and value > wait + capture for value in locked)


def test_bias_wake_start_stands_in_from_the_supply_ramp():
    setup = blocks(2e-12)
    assert setup.wake_bias_s == setup.bias_start_s
    setup = blocks(2e-12, wake_start_s=30e-9)
    assert setup.wake_bias_s == 30e-9


def test_supply_readings_survive_the_json_and_scale_the_ring():
    setup = blocks(2e-12, wake_start_s=30e-9, supply_ring={0.735: {20: 1.06 * ring().centre[20]}})
    again = model.Blocks.from_json(setup.to_json())
    assert again.wake_start_s == 30e-9
    assert again.supply_scale(0.735)(3) == pytest.approx(1.06)
    assert again.supply_scale(0.7) is None
    with pytest.raises(ValueError, match="not read"):
        again.supply_scale(0.665)


def test_extended_ring_fills_the_bands_not_read_along_the_period_line():
    table = ring()
    part = model.RingTable(controls=table.controls, frequencies={code: table.frequencies[code] for code in (8, 12)},
                           centre={code: table.centre[code] for code in range(8, 14)},
                           centre_control=table.centre_control)
    with pytest.raises(model.UnmeasuredBand):
        part.frequency(2, table.centre_control)
    full = model.extended_ring(part)
    for code in (0, 2, 30, 63):
        assert full.centre[code] == pytest.approx(table.centre[code], rel=1e-9)


def test_other_supply_wake_reads_the_middle_band():
    centre = {code: 7.9e9 / (1 + 0.03 * code) for code in range(64)}
    (band,) = model_bench.supply_bands(centre, {24: 24.0})
    assert band == model_bench.search_path(centre, model_bench.thresholds({24: 24.0})[20])[0]
