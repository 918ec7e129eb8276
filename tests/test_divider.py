from pathlib import Path

import numpy as np
import pytest

from lomswallowpll.divider import (MeasureError, average_power, count_periods, level_at, load_restarts,
                                   program_bits, ratio_of_bits, read_waves, rising_edges, schedule,
                                   state_file)

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 1e-9 / 6
POINTS_PER_PERIOD = 20


def square(time, rises, falls):
    """Logic wave with 1 ps ramps at the given rising and falling times"""
    level = np.zeros_like(time)
    for moment in rises:
        level += np.clip((time - moment) / 1e-12 + 0.5, 0, 1)
    for moment in falls:
        level -= np.clip((time - moment) / 1e-12 + 0.5, 0, 1)
    return VDD * level


def divider_waves(counts, programs=None, lead=3, tail=30, high_cycles=4):
    """Clock and div_out of a divider that counts counts, with the program set before each div_out edge"""
    programs = list(counts if programs is None else programs)
    cycles = lead + sum(counts) + tail
    time = np.arange(cycles * POINTS_PER_PERIOD) * PERIOD / POINTS_PER_PERIOD
    clock_rises = (np.arange(cycles) + 0.25) * PERIOD
    clock = square(time, clock_rises, clock_rises + PERIOD / 2)
    # div_out rises 0.1 period after the clock edge that ends each count
    starts = lead + np.concatenate([[0], np.cumsum(counts)])
    out_rises = clock_rises[starts] + 0.1 * PERIOD
    divided = square(time, out_rises, out_rises + high_cycles * PERIOD)
    waves = {"time": time, "v(clk)": clock, "v(div_out)": divided}
    # program of period k steps in the middle of period k - 1, clear of both edges
    steps = out_rises[:len(programs) - 1] + 0.5 * PERIOD * np.asarray(counts[:len(programs) - 1])
    for bit_index, name in enumerate(("m0", "m1", "m2", "a0", "a1")):
        wave = np.full_like(time, VDD * program_bits(programs[0])[bit_index])
        for moment, ratio in zip(steps, programs[1:]):
            wave[time > moment] = VDD * program_bits(ratio)[bit_index]
        waves[f"v({name})"] = wave
    return waves, out_rises


# PROGRAM BITS

@pytest.mark.parametrize("ratio", range(16, 25))
def test_program_bits_round_trip(ratio):
    assert ratio_of_bits(*program_bits(ratio)) == ratio


def test_program_bits_order():
    # N = 21 = 4 * 5 + 1: m = 101, a = 01, bit 0 first
    assert program_bits(21) == (1, 0, 1, 1, 0)
    assert program_bits(18) == (0, 0, 1, 0, 1)


@pytest.mark.parametrize("ratio", [15, 28])
def test_program_bits_out_of_range(ratio):
    with pytest.raises(ValueError):
        program_bits(ratio)


def test_schedule_and_state_file():
    ratios = schedule((16, 17), extra=17)
    assert ratios == [16, 16, 16, 16, 16, 17, 17, 17]
    lines = state_file([16, 21]).splitlines()
    assert lines[1] == "0 0s 0s 1s 0s 0s 0 -> 1"
    assert lines[2] == "1 1s 0s 1s 1s 0s 0 -> 1"


# EDGES

def test_rising_edges_interpolate():
    time = np.linspace(0, 3.5e-9, 351)
    values = VDD * (0.5 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    edges = rising_edges(time, values, VDD / 2)
    # upward zero crossings of a sine at 1, 2 and 3 ns; the one at 0 starts on the threshold
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)


def test_rising_edges_skip_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.0, 1.0])
    assert rising_edges(time, values, 0.25) == pytest.approx([0.25, 3.25])


def test_level_at_mid_swing_fails():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, VDD])
    assert level_at(time, values, 0.1, VDD) == 0
    assert level_at(time, values, 0.9, VDD) == 1
    with pytest.raises(MeasureError, match="mid-swing"):
        level_at(time, values, 0.5, VDD)


# COUNTS

def test_counts_every_program():
    ratios = [16] * 3 + [ratio for ratio in range(16, 25) for _ in range(2)]
    waves, _ = divider_waves(ratios)
    result = count_periods(waves, VDD, tuple(range(16, 25)))
    assert result["wrong"] == 0
    assert result["missing"] == 0
    assert [edges for _, edges, _ in result["periods"]] == ratios[2:]
    assert [expected for _, _, expected in result["periods"]] == ratios[2:]


@pytest.mark.parametrize("index", [2, 6])
def test_one_extra_edge_is_caught(index):
    programs = [16] * 3 + [20, 20, 21, 21]
    counts = list(programs)
    counts[index] += 1
    waves, _ = divider_waves(counts, programs)
    result = count_periods(waves, VDD, (20, 21))
    wrong = [(edges, expected) for _, edges, expected in result["periods"] if edges != expected]
    assert wrong == [(programs[index] + 1, programs[index])]
    assert result["wrong"] == 1


def test_one_short_count_is_caught():
    programs = [16] * 3 + [20, 20, 21, 21]
    counts = list(programs)
    counts[4] -= 1
    waves, _ = divider_waves(counts, programs)
    result = count_periods(waves, VDD, (20, 21))
    assert result["wrong"] == 1
    assert [edges for _, edges, _ in result["periods"]] == [16, 20, 19, 21, 21]


def test_half_rate_output_is_caught():
    # a divider that drops every other output edge counts 2N
    waves, _ = divider_waves([16] * 3 + [40, 40], [16] * 3 + [20, 20])
    result = count_periods(waves, VDD, (20,))
    assert [(edges, expected) for _, edges, expected in result["periods"]] == [(16, 16), (40, 20), (40, 20)]
    assert result["wrong"] == 2


def test_falling_edges_are_not_counted():
    # div_out high for a varying time: periods between falling edges are not N
    ratios = [16] * 3 + [20] * 4
    waves, out_rises = divider_waves(ratios)
    time = waves["time"]
    widths = np.array([4, 9, 2, 7, 3, 8, 5, 6]) * PERIOD
    waves["v(div_out)"] = square(time, out_rises, out_rises + widths[:len(out_rises)])
    result = count_periods(waves, VDD, (20,))
    assert result["wrong"] == 0
    inverted = dict(waves, **{"v(div_out)": VDD - waves["v(div_out)"]})
    assert count_periods(inverted, VDD, (20,))["wrong"] > 0


def test_missing_program_is_counted():
    ratios = [16] * 3 + [20, 20, 21]
    waves, _ = divider_waves(ratios)
    result = count_periods(waves, VDD, (20, 21, 22))
    assert result["wrong"] == 0
    # 21 seen once, 22 never
    assert result["missing"] == 1 + 2


def test_no_output_edges_fails():
    waves, _ = divider_waves([16] * 3 + [20] * 2)
    waves["v(div_out)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no div_out"):
        count_periods(waves, VDD, (20,))


def test_missing_wave_fails():
    waves, _ = divider_waves([16] * 3 + [20] * 2)
    del waves["v(m2)"]
    with pytest.raises(MeasureError, match=r"v\(m2\) missing"):
        count_periods(waves, VDD, (20,))


# RELOAD

@pytest.mark.parametrize("modulus", [4, 5, 6])
def test_load_restarts_window(modulus):
    assert not load_restarts(modulus + 2, modulus)
    assert load_restarts(modulus + 3, modulus)
    assert load_restarts(modulus + 4, modulus)
    assert not load_restarts(modulus + 5, modulus)
    # a reload that ran a whole count of 4 more
    assert not load_restarts(2 * modulus + 3, modulus)


def load_waves(out_indices, load_index):
    """N = 20 (M = 5, A = 0), counter clock every fourth input edge, div_out at the given input edges"""
    cycles = 200
    time = np.arange(cycles * POINTS_PER_PERIOD) * PERIOD / POINTS_PER_PERIOD
    clock_rises = (np.arange(cycles) + 0.25) * PERIOD
    counter_rises = clock_rises[2::4] + 0.05 * PERIOD
    out_rises = clock_rises[out_indices] + 0.1 * PERIOD
    waves = {"time": time,
             "v(clk)": square(time, clock_rises, clock_rises + PERIOD / 2),
             "v(xdivider.count_clock)": square(time, counter_rises, counter_rises + 2 * PERIOD),
             "v(div_out)": square(time, out_rises, out_rises + 4 * PERIOD)}
    for bit_index, name in enumerate(("m0", "m1", "m2", "a0", "a1")):
        waves[f"v({name})"] = np.full_like(time, VDD * program_bits(20)[bit_index])
    return waves, clock_rises[load_index] + 0.5 * PERIOD


def test_reload_restarts_the_count():
    # counter edges after the pulse at inputs 78, 82 ... 106: the eighth, M + 3, reloads
    waves, load_at = load_waves([3, 23, 43, 63, 106, 126, 146, 166], 75)
    result = count_periods(waves, VDD, (20,), load_at=load_at)
    assert result["wrong"] == 0
    assert [edges for _, edges, _ in result["periods"]] == [20, 20, 20, 20]
    assert result["load_modulus"] == 5
    assert result["load_counter_edges"] == 8
    assert result["load_input_edges"] == 31
    assert load_restarts(result["load_counter_edges"], result["load_modulus"])


def test_ignored_reload_is_caught():
    # the old count runs on: its next edge after the pulse settles is the seventh counter edge
    waves, load_at = load_waves([3, 23, 43, 63, 83, 103, 123, 143, 163], 75)
    result = count_periods(waves, VDD, (20,), load_at=load_at)
    assert result["wrong"] == 0
    assert result["load_counter_edges"] == 7
    assert not load_restarts(result["load_counter_edges"], result["load_modulus"])


def test_reload_outside_the_run_fails():
    waves, _ = load_waves([3, 23, 43, 63, 83], 75)
    with pytest.raises(MeasureError, match="outside the measured periods"):
        count_periods(waves, VDD, (20,), load_at=1.0)


# POWER

def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 4e-9, -1e-3, -2e-3)
    waves = {"time": time, "i(vdivider)": current}
    # the source delivers 2 mA after the start, 1 mA before it
    assert average_power(waves, VDD, 4e-9) == pytest.approx(2e-3 * VDD, rel=1e-3)
    assert average_power(waves, VDD, 0.0) == pytest.approx(1.6e-3 * VDD, rel=1e-2)


def test_power_of_an_empty_window_fails():
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "i(vdivider)": np.full_like(time, -1e-3)}
    with pytest.raises(MeasureError, match="power window"):
        average_power(waves, VDD, 9.95e-9)


# FILES

def write_waves(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


def test_read_waves_round_trip(tmp_path):
    waves, _ = divider_waves([16] * 3 + [20] * 2)
    path = tmp_path / "divider_waves.txt"
    write_waves(path, waves)
    read = read_waves(path)
    assert set(read) == set(waves)
    assert count_periods(read, VDD, (20,))["wrong"] == 0


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_waves(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["divider_waves_garbled.txt", "divider_waves_short_row.txt",
                                  "divider_waves_empty.txt", "divider_waves_header_only.txt"])
def test_read_waves_bad_file(name):
    with pytest.raises(MeasureError, match="waveform file"):
        read_waves(CASES / name)
