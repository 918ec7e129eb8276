from pathlib import Path

import numpy as np
import pytest

from lomswallowpll.loop import (EDGE_COLUMNS, crossings, filter_values, lock_figures, nearest_band,
                                phase_errors, read_waveforms, stub_figures, vctrl_kick)
from lomswallowpll.spice import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9
STEP = 2e-12


def square(times, delay, duty=0.5, period=PERIOD, high=0.7):
    phase = ((times - delay) % period) / period
    return np.where(phase < duty, high, 0.0)


def write_edges(path, reference, feedback, times, control=0.35):
    columns = {name: np.zeros_like(times) for name in EDGE_COLUMNS}
    columns.update(ref_in=reference, div_out=feedback, vctrl=np.full_like(times, control))
    pairs = []
    for name in EDGE_COLUMNS:
        pairs += [times, columns[name]]
    np.savetxt(path, np.column_stack(pairs))


def edges_of(path):
    waves = read_waveforms(path)
    reference = crossings(waves["time"], waves["ref_in"], 0.35)
    feedback = crossings(waves["time"], waves["div_out"], 0.35)
    return phase_errors(reference, feedback)


# CROSSINGS AND PHASE ERROR

def test_crossing_interpolates_between_samples():
    times = np.array([0.0, 1.0, 2.0])
    assert crossings(times, np.array([0.0, 0.2, 0.6]), 0.35) == pytest.approx([1.375])
    assert crossings(times, np.array([0.6, 0.2, 0.0]), 0.35, -1) == pytest.approx([0.625])
    assert len(crossings(times, np.array([0.6, 0.2, 0.0]), 0.35)) == 0


def test_rising_edges_are_compared_not_falling(tmp_path):
    # unequal duty: falling edges are 1.2 ns apart, rising edges 40 ps
    times = np.arange(0, 12 * PERIOD, STEP)
    path = tmp_path / "edges.txt"
    write_edges(path, square(times, 0.0, duty=0.3), square(times, 40e-12, duty=0.6), times)
    errors = edges_of(path)
    assert np.median(errors) == pytest.approx(40e-12, abs=1e-12)


def test_late_feedback_reads_positive_and_early_negative(tmp_path):
    times = np.arange(0, 12 * PERIOD, STEP)
    late = tmp_path / "late.txt"
    write_edges(late, square(times, 0.0, duty=0.4), square(times, 30e-12, duty=0.55), times)
    early = tmp_path / "early.txt"
    write_edges(early, square(times, 0.0, duty=0.4), square(times, -60e-12, duty=0.55), times)
    assert np.median(edges_of(late)) == pytest.approx(30e-12, abs=1e-12)
    assert np.median(edges_of(early)) == pytest.approx(-60e-12, abs=1e-12)


def test_reference_and_feedback_columns_not_swapped(tmp_path):
    times = np.arange(0, 12 * PERIOD, STEP)
    path = tmp_path / "edges.txt"
    write_edges(path, square(times, 0.0, duty=0.3), square(times, 100e-12, duty=0.6), times)
    waves = read_waveforms(path)
    assert waves["ref_in"][int(0.35 * PERIOD / STEP)] == 0.0  # reference low at 35%
    assert waves["div_out"][int(0.35 * PERIOD / STEP)] == 0.7
    assert np.median(edges_of(path)) > 0


def test_each_reference_edge_takes_its_nearest_feedback_edge():
    reference = np.array([0.0, 4e-9, 8e-9])
    feedback = np.array([-3.9e-9, 0.2e-9, 3.95e-9, 8.01e-9])
    assert phase_errors(reference, feedback) == pytest.approx([0.2e-9, -0.05e-9, 0.01e-9])


# LOCK WINDOW

def test_lock_window_picks_largest_in_either_order():
    # the window is the last 20 of 31: -7 ps last in one, first in the other, 9 ps just outside
    late = np.array([500.0] + [0.0] * 9 + [9.0] + [0.0] * 18 + [1.0, -7.0]) * 1e-12
    early = np.array([500.0] + [0.0] * 9 + [9.0] + [-7.0, 1.0] + [0.0] * 18) * 1e-12
    for errors in (late, early):
        figures = lock_figures(errors, window=20, drift=10)
        assert figures["lock_error"] == pytest.approx(7e-12)


def test_lock_window_ignores_the_start_and_reads_offset_and_drift():
    errors = np.array([300.0] + [2.0] * 10 + [4.0] * 10 + [1.0] * 10) * 1e-12
    figures = lock_figures(errors, window=20, drift=10)
    assert figures["lock_error"] == pytest.approx(4e-12)
    assert figures["static_offset"] == pytest.approx(2.5e-12)
    assert figures["drift"] == pytest.approx(3e-12)
    reversed_window = np.concatenate([errors[:11], errors[21:], errors[11:21]])
    assert lock_figures(reversed_window, window=20, drift=10)["drift"] == pytest.approx(3e-12)


def test_lock_window_too_short_or_not_finite_fails():
    with pytest.raises(BenchError):
        lock_figures(np.zeros(20), window=20)
    with pytest.raises(BenchError):
        lock_figures(np.array([1e-10] + [np.nan] * 25), window=20)


# STUB

def trapezoid(times, period, duty, rise, fall, start=0.0, high=0.7):
    """Clock with linear 0 to 100% edges; duty from 50% crossing to 50% crossing."""
    phase = (times - start) % period
    high_time = duty * period
    out = np.zeros_like(times)
    rising = phase < rise
    out[rising] = phase[rising] / rise
    top = (phase >= rise) & (phase < high_time + rise / 2 - fall / 2)
    out[top] = 1.0
    falling = (phase >= high_time + rise / 2 - fall / 2) & (phase < high_time + rise / 2 + fall / 2)
    out[falling] = 1 - (phase[falling] - (high_time + rise / 2 - fall / 2)) / fall
    return out * high


def test_stub_reads_duty_and_slowest_edge():
    period = 1 / 6e9
    times = np.arange(0, 1e-9, 0.5e-12)
    wave = trapezoid(times, period, 0.4, rise=40e-12, fall=60e-12, start=20e-12)
    figures = stub_figures(times, wave)
    assert figures["duty_error_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["slew"] == pytest.approx(0.6 * 60e-12, abs=1e-12)
    assert figures["frequency"] == pytest.approx(6e9, rel=1e-3)


def test_stub_keeps_slowest_edge_whichever_is_slower():
    period = 1 / 6e9
    times = np.arange(0, 1e-9, 0.5e-12)
    wave = trapezoid(times, period, 0.5, rise=70e-12, fall=30e-12, start=20e-12)
    assert stub_figures(times, wave)["slew"] == pytest.approx(0.6 * 70e-12, abs=1e-12)


def test_stub_drops_an_edge_cut_by_the_window():
    period = 1 / 6e9
    times = np.arange(0, 1e-9, 0.5e-12)
    # the record opens halfway up a slow rising edge and closes halfway down a fall
    for start in (-30e-12, -20e-12, period / 2 - 10e-12):
        wave = trapezoid(times, period, 0.5, rise=80e-12, fall=40e-12, start=start)
        figures = stub_figures(times, wave)
        assert figures["slew"] == pytest.approx(0.6 * 80e-12, abs=1e-12)
        assert figures["duty_error_pct"] == pytest.approx(0.0, abs=0.3)


def test_stub_without_switching_or_garbled_fails():
    times = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        stub_figures(times, np.full_like(times, 0.35))
    with pytest.raises(BenchError):
        stub_figures(times, np.where(times < 0.5e-9, 0.0, np.nan))
    with pytest.raises(BenchError):
        stub_figures(times[:5], np.zeros(5))


# BAND CHOICE

def test_band_nearest_target_in_both_orders():
    target = 6.0e9
    assert nearest_band({20: 6.05e9, 21: 5.98e9}, [20, 21], target) == 21
    assert nearest_band({20: 6.01e9, 21: 5.90e9}, [20, 21], target) == 20
    assert nearest_band({21: 5.90e9, 20: 6.01e9}, [21, 20], target) == 20


def test_band_tie_takes_lower_code_and_missing_fails():
    assert nearest_band({20: 6.1e9, 21: 5.9e9}, [21, 20], 6.0e9) == 20
    with pytest.raises(BenchError):
        nearest_band({20: 6.1e9}, [20, 21], 6.0e9)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_waveforms(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["loop_edges_garbled.txt", "loop_edges_short_row.txt",
                                  "loop_edges_empty.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(BenchError):
        read_waveforms(CASES / name)


def test_columns_on_another_time_base_fail(tmp_path):
    times = np.arange(0, 2 * PERIOD, STEP)
    pairs = []
    for index, _ in enumerate(EDGE_COLUMNS):
        pairs += [times * (1.5 if index == 2 else 1.0), square(times, 0.0)]
    path = tmp_path / "edges.txt"
    np.savetxt(path, np.column_stack(pairs))
    with pytest.raises(BenchError):
        read_waveforms(path)


def test_kick_is_largest_move_before_the_first_reference_edge():
    times = np.linspace(0, 5e-9, 501)
    vctrl = 0.35 + np.where((times > 1e-9) & (times < 2e-9), -0.004, 0.0) + np.where(times > 3e-9, 0.05, 0.0)
    assert vctrl_kick(times, vctrl, 2.5e-9) == pytest.approx(0.004)
    with pytest.raises(BenchError):
        vctrl_kick(times, vctrl, -1.0)


# FILTER

NETLIST = """.subckt pll_lf vdd vss vctrl vmid preset
R1 vctrl zero {8k*rscale} m=1
C1 zero vss {8p*cscale} m=1
C2 vctrl vss {180f*cscale} m=1
Cwire_zero zero vss {0.15f}
.ends
.subckt pll_top vdd vss
cwire_vctrl vctrl vss 0.15f
cwire_ring ring vss {0.15f*wire_div}
.ends pll_top
"""


def test_filter_from_netlist_scales_with_the_corner(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    resistor, c1, c2 = filter_values(path, {"rscale": 1.15, "cscale": 1.1, "wire_div": 2})
    assert resistor == pytest.approx(9.2e3)
    assert c1 == pytest.approx(8.8e-12 + 0.15e-15)
    assert c2 == pytest.approx(198e-15 + 0.15e-15 + 1.2e-15)


def test_filter_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("{8k*rscale}", "{eight*rscale}"))
    with pytest.raises(BenchError):
        filter_values(path, {"rscale": 1, "cscale": 1, "wire_div": 1})
    path.write_text(NETLIST.replace("pll_lf", "pll_other"))
    with pytest.raises(BenchError):
        filter_values(path, {"rscale": 1, "cscale": 1, "wire_div": 1})


# MODEL FROM THE SAME START

def test_model_starts_from_the_measured_error_and_settles_to_the_offset():
    from lomswallowpll.loop import model_errors
    from lomswallowpll.model import Blocks, RingTable

    controls = np.array([0.30, 0.35, 0.40])
    table = RingTable(controls=controls, frequencies={11: 6.0e9 + 3.2e9 * (controls - 0.35)})
    blocks = Blocks(ring=table, pump_up_a={21: 50e-6}, pump_down_a={21: 50e-6}, resistor_ohm=8e3,
                    c1_farad=8e-12, c2_farad=181e-15, vmid=0.35, vdd=0.7, static_offset_s=2e-12)
    for start in (200e-12, 160e-12):
        errors = model_errors(blocks, 11, 21, 0.35, 0.35, start, 100)
        assert len(errors) == 100
        assert errors[0] == pytest.approx(start, abs=0.5e-12)
        assert abs(errors[1]) < abs(start)
        assert np.mean(errors[-10:]) == pytest.approx(2e-12, abs=1e-12)
    with pytest.raises(BenchError):
        model_errors(blocks, 11, 21, 0.35, 0.35, -180e-12, 60)
