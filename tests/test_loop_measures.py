from pathlib import Path

import numpy as np
import pytest

from lomswallowpll.loop import (correction_right, count_figures, divider_counts, divider_delay,
                                input_capacitance, quadratic, rise_times, settling_top, sharpness,
                                start_edge)
from lomswallowpll.spice import ROOT, BenchError

RING_PERIOD = 1 / 6e9


# STAND-IN FIT

def test_quadratic_reads_gain_and_curve_at_the_centre():
    controls = np.array([0.31, 0.35, 0.39])
    frequencies = 6e9 + 3e9 * (controls - 0.35) - 4e9 * (controls - 0.35) ** 2
    gain, curve = quadratic(controls, frequencies, 0.35)
    assert gain == pytest.approx(3e9, rel=1e-6)
    assert curve == pytest.approx(-4e9, rel=1e-6)
    # off-centre: the slope at 0.36 of the same parabola
    assert quadratic(controls, frequencies, 0.36)[0] == pytest.approx(3e9 - 8e9 * 0.01, rel=1e-6)


def test_quadratic_garbled_or_falling_fails():
    with pytest.raises(BenchError):
        quadratic([0.31, 0.35], [5.9e9, 6e9], 0.35)
    with pytest.raises(BenchError):
        quadratic([0.35, 0.31, 0.39], [6e9, 5.9e9, 6.1e9], 0.35)
    with pytest.raises(BenchError):
        quadratic([0.31, 0.35, 0.39], [6.1e9, 6e9, 5.9e9], 0.35)


def test_divider_delay_from_the_last_ring_edge():
    ring = np.arange(200) * RING_PERIOD
    divider = ring[[30, 54, 78]] + np.array([61e-12, 60e-12, 62e-12])
    delay, spread = divider_delay(ring, divider)
    assert delay == pytest.approx(61e-12)
    assert spread == pytest.approx(2e-12)
    # a divider edge before every ring edge is skipped, and none left fails
    assert divider_delay(ring, np.concatenate([[-1e-9], divider]))[0] == pytest.approx(61e-12)
    with pytest.raises(BenchError):
        divider_delay(ring, [-1e-9])


def test_rise_time_of_whole_edges_only():
    times = np.arange(0, 10e-9, 0.5e-12)
    period = 4e-9
    phase = (times + 0.01e-9) % period
    # linear 0 to 100% rise of 40 ps: 24 ps from 20 to 80%; the record opens mid-edge
    wave = np.clip(phase / 40e-12, 0, 1) * np.where(phase < period / 2, 1, 0) * 0.7
    rises = rise_times(times, wave, 0.0, 0.7)
    assert len(rises) == 2
    assert rises == pytest.approx([24e-12, 24e-12], abs=0.5e-12)
    with pytest.raises(BenchError):
        rise_times(times, np.zeros_like(times), 0.0, 0.7)


def test_input_capacitance_from_the_quadrature_current():
    times = np.arange(0, 11e-9, 2e-12)
    amplitude, frequency, start = 5e-3, 250e6, 2e-9
    omega = 2 * np.pi * frequency
    for capacitance in (1.2e-15, 3.0e-15):
        load = capacitance * amplitude * omega * np.cos(omega * (times - start))
        # a steady leak, a resistive part in phase with the sine and the ring's 6 GHz ripple
        other = 2e-9 + 1e-9 * np.sin(omega * (times - start)) + 3e-7 * np.sin(2 * np.pi * 6.07e9 * times)
        current = -(load + other)
        assert input_capacitance(times, current, amplitude, frequency, start, 2) == \
            pytest.approx(capacitance, rel=0.03)
    # the branch current's sign: current into the source's positive terminal reads negative
    assert input_capacitance(times, -current, amplitude, frequency, start, 2) < 0


def test_input_capacitance_short_record_fails():
    times = np.arange(0, 6e-9, 2e-12)
    with pytest.raises(BenchError):
        input_capacitance(times, np.zeros_like(times), 5e-3, 250e6, 2e-9, 2)


def test_sharpness_gives_the_rise_time():
    divided = 250e6
    for rise in (15e-12, 30e-12):
        times = np.arange(0, 8e-9, 0.1e-12)
        wave = 0.35 * (1 + np.tanh(sharpness(rise, divided) * np.sin(2 * np.pi * divided * times)))
        assert rise_times(times, wave, 0.0, 0.7) == pytest.approx(rise, rel=0.02)


# TEN-CYCLE CHECKS

def ring_and_divider(counts):
    ring = np.arange(sum(counts) + 30) * RING_PERIOD + 1e-12
    edges = np.cumsum([0] + list(counts))
    return ring, ring[edges] + 50e-12


def test_divider_counts_each_interval():
    ring, divider = ring_and_divider([24, 24, 23, 24])
    assert divider_counts(ring, divider) == [24, 24, 23, 24]
    with pytest.raises(BenchError):
        divider_counts(ring, divider[:1])


@pytest.mark.parametrize("counts,miscounts", [([24] * 9, 0), ([23] + [24] * 8, 1), ([24] * 8 + [25], 1)])
def test_count_figures_in_either_order(counts, miscounts):
    ring, divider = ring_and_divider(counts)
    reference = divider[0] - 150e-12 + np.arange(10) * 24 * RING_PERIOD
    assert count_figures(reference, divider, ring, 24, 10)["miscounts"] == miscounts


def test_count_figures_missing_divider_edge_or_short_run():
    ring, divider = ring_and_divider([24] * 9)
    reference = divider[0] - 150e-12 + np.arange(10) * 24 * RING_PERIOD
    counted = count_figures(reference, divider[:-1], ring, 24, 10)
    assert counted["divider_edges"] == 9
    assert counted["miscounts"] == 1
    with pytest.raises(BenchError):
        count_figures(reference[:9], divider, ring, 24, 10)


def test_correction_sign_both_ways():
    # late divider: vctrl must rise and the error shrink
    assert correction_right([180e-12, 120e-12, 60e-12], [0.350, 0.356, 0.358])
    assert not correction_right([180e-12, 200e-12, 230e-12], [0.350, 0.356, 0.358])
    assert not correction_right([180e-12, 120e-12, 60e-12], [0.350, 0.344, 0.342])
    # early divider: vctrl must fall
    assert correction_right([-180e-12, -120e-12], [0.350, 0.344])
    assert not correction_right([-180e-12, -120e-12], [0.350, 0.356])
    with pytest.raises(BenchError):
        correction_right([0.0, 1e-12], [0.35, 0.36])


# SETTLING TOP

def test_settling_top_replaces_ring_divider_and_buffer(tmp_path):
    settling_top(tmp_path)
    text = (tmp_path / "standin.spice").read_text()
    assert ".subckt pll_top_settling " in text and ".ends pll_top_settling" in text
    names = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert "xring" not in names and "xdivider" not in names and "xbuffer" not in names
    assert names.count("xstandin") == 1
    assert {"xpfd", "xpump", "xfilter", "xbias"} <= set(names)


def test_settling_top_without_a_ring_fails(tmp_path):
    source = tmp_path / "pll_top.sp"
    text = (ROOT / "spice" / "pll_top.sp").read_text()
    source.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xring")))
    with pytest.raises(BenchError):
        settling_top(tmp_path, source)


# START EDGE

def test_start_edge_is_the_last_after_a_whole_period():
    edges = np.array([1.3e-9, 6.2e-9, 10.236e-9])
    assert start_edge(edges, 247.8e6, 5e-9) == pytest.approx(10.236e-9)
    # a short last period, as from a reload, or no edge late enough
    with pytest.raises(BenchError):
        start_edge(np.array([6.2e-9, 8.0e-9]), 247.8e6, 5e-9)
    with pytest.raises(BenchError):
        start_edge(edges, 247.8e6, 11e-9)
    with pytest.raises(BenchError):
        start_edge(edges[-1:], 247.8e6, 5e-9)


# SEARCH RUN LENGTH

def test_search_stop_from_the_two_nearest_codes():
    from lomswallowpll.loop import SEARCH_STOP, search_stop
    assert search_stop({}, 32) == SEARCH_STOP
    assert search_stop({32: 4e9}, 16) == SEARCH_STOP
    # period linear in the code: 250 ps at 32, 200 ps at 16, so 175 ps at 8
    stop = float(search_stop({32: 4e9, 16: 5e9}, 8).rstrip("n")) * 1e-9
    assert stop == pytest.approx(1.15 * 21 * 175e-12 + 0.3e-9, rel=1e-3)
    # never past the longest run, in either order of the known codes
    assert search_stop({16: 5e9, 32: 4e9}, 63) == SEARCH_STOP
    assert search_stop({16: 5e9, 32: 4e9}, 8) == search_stop({32: 4e9, 16: 5e9}, 8)


# OPERATING POINT RETRIES

def test_block_runs_take_the_shunt_at_once_after_one_needed_it(tmp_path, monkeypatch):
    from lomswallowpll import loop

    tried = []

    def run(deck, folder, params=None, timeout=None, name=None):
        wide = ".options rshunt=1e8" in Path(deck).read_text()
        tried.append((name, wide))
        if not wide:
            (Path(folder) / name).with_suffix(".log").write_text("operating point could not be simulated\n")
            raise BenchError("no operating point")
        return {"t1": 1e-9, "t2": 3e-9}

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "SHUNTED", [])
    monkeypatch.setattr(loop, "RETRIES", [])
    loop.run_deck("benches/loop_ring.sp", tmp_path, {}, name="ring_a.sp", block=True)
    loop.run_deck("benches/loop_ring.sp", tmp_path, {}, name="ring_b.sp", block=True)
    # a run outside the blocks still tries the 1 GOhm shunt first
    loop.run_deck("benches/loop.sp", tmp_path, {}, name="loop.sp")
    assert tried == [("ring_a.sp", False), ("shunt_ring_a.sp", True), ("shunt_ring_b.sp", True),
                     ("loop.sp", False), ("shunt_loop.sp", True)]
    assert loop.RETRIES == ["ring_a.sp", "loop.sp"]
    assert loop.SHUNTED == ["ring_a.sp", "ring_b.sp"]
