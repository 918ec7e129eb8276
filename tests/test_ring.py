from pathlib import Path

import numpy
import pytest

from lomswallowpll.ring import EDGE, SKIP, WINDOW, noise_split, read_raw, read_sweep, schedule, schedule_text
from lomswallowpll.spice import BenchError

CASES = Path(__file__).parent / "cases"
SUPPLY = 0.7
SEGMENTS = [(0, 0, 0.0, 0.5e-9, 2e-9), (63, 0, 2e-9, 2.5e-9, 4e-9)]


# SWEEP WAVEFORM

def test_sweep_frequency_and_power():
    results = read_sweep(CASES / "ring_sweep_good.txt", SEGMENTS, SUPPLY)
    assert results["f_0_0"] == pytest.approx(5e9, rel=1e-3)
    assert results["f_0_63"] == pytest.approx(4e9, rel=1e-3)
    assert results["p_0_0"] == pytest.approx(300e-6 * SUPPLY, rel=1e-3)
    assert results["p_0_63"] == pytest.approx(200e-6 * SUPPLY, rel=1e-3)


def test_sweep_segments_in_either_order():
    results = read_sweep(CASES / "ring_sweep_good.txt", SEGMENTS[::-1], SUPPLY)
    assert results["f_0_0"] == pytest.approx(5e9, rel=1e-3)
    assert results["f_0_63"] == pytest.approx(4e9, rel=1e-3)


def test_sweep_window_without_two_edges_fails():
    with pytest.raises(BenchError, match="edges in its window"):
        read_sweep(CASES / "ring_sweep_good.txt", [(0, 0, 0.0, 1.0e-9, 1.15e-9)], SUPPLY)


def test_sweep_ending_early_fails():
    with pytest.raises(BenchError, match="before its last band"):
        read_sweep(CASES / "ring_sweep_good.txt", SEGMENTS + [(1, 0, 4e-9, 4.5e-9, 6e-9)], SUPPLY)


@pytest.mark.parametrize("name", ["ring_sweep_short_row.txt", "ring_sweep_missing.txt", "spur_empty.txt"])
def test_sweep_bad_file_fails(name):
    with pytest.raises(BenchError):
        read_sweep(CASES / name, SEGMENTS, SUPPLY)


# SCHEDULE

def test_schedule_windows_follow_the_periods():
    periods = [lambda code: 100e-12 + code * 1e-12, lambda code: 200e-12]
    segments = schedule([(0, 0), (10, 0), (0, 1), (10, 1)], periods)
    assert [(code, index) for code, index, *_ in segments] == [(0, 0), (10, 0), (0, 1), (10, 1)]
    for code, index, start, measure_from, end in segments:
        assert end - measure_from == pytest.approx(WINDOW * periods[index](code))
        assert measure_from - start >= EDGE + SKIP * periods[index](code) - 1e-18
    assert all(later[2] == pytest.approx(earlier[4]) for earlier, later in zip(segments, segments[1:]))


def levels(text, name):
    """(time, value) pairs of one PWL source in the schedule text."""
    body = text.split(f"{name} ")[1].split("pwl(")[1].split(")")[0]
    numbers = [float(word) for word in body.replace("+", " ").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_schedule_levels():
    segments = schedule([(5, 0), (2, 0)], [lambda code: 100e-12])
    text = schedule_text(segments, [0.2], SUPPLY)
    step = segments[1][2]
    # code 5 then 2: bit 0 high then low, bit 1 low then high, each edge 20 ps from the segment start
    assert levels(text, "Vb0") == [(0, 0.7), (step, 0.7), (step + EDGE, 0)]
    assert levels(text, "Vb1") == [(0, 0), (step, 0), (step + EDGE, 0.7)]
    assert levels(text, "Vctrl") == [(0, 0.2)]


# NOISE

def test_noise_split_known_answer():
    split = noise_split(read_raw(CASES / "ring_noise_good.raw"))
    assert numpy.allclose(split["bias"], 50e-9, rtol=1e-6)
    assert numpy.allclose(split["starve"], 130e-9, rtol=1e-6)
    assert numpy.allclose(split["total"], 200e-9, rtol=1e-6)


def test_noise_without_starve_devices_fails():
    with pytest.raises(BenchError, match="device totals"):
        noise_split(read_raw(CASES / "ring_noise_no_starve.raw"))


@pytest.mark.parametrize("name", ["ring_noise_truncated.raw", "ring_noise_missing.raw", "spur_garbled.txt"])
def test_noise_bad_file_fails(name):
    with pytest.raises(BenchError):
        noise_split(read_raw(CASES / name))
