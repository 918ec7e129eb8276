from pathlib import Path

import numpy as np
import pytest

from lomswallowpll import divider, spice
from lomswallowpll.divider import (COUNT_CLOCK, COUNT_CLOCK_B, FIRST_EDGE_CYCLES, WARM_GHZ, MeasureError,
                                   average_power, clock_params, clock_source, clock_to_output,
                                   divided_periods, first_edge_cycles, harness, high_minimum, phase_skew,
                                   prescaler_counts, program_bits, ratio_of_bits, read_waves, rising_edges,
                                   flatten, state_levels, state_lines, subcircuit, swallow_at_count_two,
                                   whole_counts, whole_cycles)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 1e-9 / 7.2
POINTS_PER_PERIOD = 20


def square(time, rises, falls):
    """Logic wave with 1 ps ramps at the given rising and falling times"""
    level = np.zeros_like(time)
    for moment in rises:
        level += np.clip((time - moment) / 1e-12 + 0.5, 0, 1)
    for moment in falls:
        level -= np.clip((time - moment) / 1e-12 + 0.5, 0, 1)
    return VDD * level


def divider_waves(counts, lead=4, tail=3, high_cycles=2):
    """Clock and div_out of a divider whose output periods hold counts input edges"""
    cycles = lead + sum(counts) + tail
    time = np.arange(cycles * POINTS_PER_PERIOD) * PERIOD / POINTS_PER_PERIOD
    clock_rises = (np.arange(cycles) + 0.25) * PERIOD
    clock = square(time, clock_rises, clock_rises + PERIOD / 2)
    # div_out rises 0.1 period after the clock edge that ends each count
    starts = lead + np.concatenate([[0], np.cumsum(counts)])
    out_rises = clock_rises[starts] + 0.1 * PERIOD
    divided = square(time, out_rises, out_rises + high_cycles * PERIOD)
    return {"time": time, "v(clk)": clock, "v(div_out)": divided}, out_rises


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


# INITIAL STATE

def test_state_holds_the_program_and_complements():
    levels = state_levels(19)
    # N = 19: M = 4 (m2 only), A = 3
    assert [levels[f"program_{bit}"] for bit in ("m0", "m1", "m2", "a0", "a1")] == [0, 0, 1, 1, 1]
    assert levels["xprogram_a1.node"] == 1 and levels["program_a1_b"] == 0
    # program count 2, a swallow of 1 left, no load pending
    assert (levels["program2"], levels["program1"], levels["program0"]) == (0, 1, 0)
    assert levels["xprogram1.slave"] == 0 and levels["program1_b"] == 0
    assert (levels["swallow1"], levels["swallow0"]) == (0, 1)
    assert levels["load_frame_b"] == 1 and levels["load_frame"] == 0
    assert levels["div_out"] == 0


def test_state_lines_scale_with_the_supply():
    lines = state_lines(24, 0.665).splitlines()
    assert ".ic v(xdivider.q1)=0.665" in lines
    assert ".ic v(xdivider.q2_b)=0" in lines
    assert len(lines) == len(state_levels(24))


def test_state_nets_exist_in_pll_div():
    netlist = ROOT / "build" / "cells" / "pll_div.sp"
    assert netlist.exists(), "run make first: build/cells/pll_div.sp is missing"
    _, lines = flatten(netlist.read_text(), "pll_div")
    nets = {net for line in lines for net in line.split()[1:5]}
    missing = sorted(set(state_levels(20)) - nets)
    assert not missing
    assert COUNT_CLOCK in nets and COUNT_CLOCK_B in nets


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


# WHOLE-DIVIDER COUNTS

def test_first_period_is_judged():
    # the initial state is a state of N's own sequence, so its first period is a whole one
    waves, _ = divider_waves([18, 19])
    result = whole_counts(waves, VDD, 19, PERIOD)
    assert [count for _, _, count in result["periods"]] == [18]
    assert result["wrong"] == 1


@pytest.mark.parametrize("ratio, count", [(16, 0), (18, 0), (19, 1), (20, 0), (23, 0), (24, 0)])
def test_swallow_left_at_count_two(ratio, count):
    assert swallow_at_count_two(ratio) == count
    levels = state_levels(ratio)
    assert levels["swallow0"] + 2 * levels["swallow1"] == count
    assert levels["swallow0_b"] == 1 - levels["swallow0"]
    assert levels["xswallow0.slave"] == 1 - levels["swallow0"]


@pytest.mark.parametrize("ratio", range(16, 25))
def test_runs_reach_past_the_counted_edge(ratio):
    # first edge under a cycle after the clock edge half a cycle before first_edge_cycles, a cycle
    # later for N = 19; the reload's first edge by N + 2 or 2N + 2 cycles after the pulse, where it
    # came by N + 0.4
    first = FIRST_EDGE_CYCLES + (1 if ratio == 19 else 0)
    assert first_edge_cycles(ratio) == first
    assert whole_cycles(ratio, load=False) >= first + 0.5 + ratio
    assert whole_cycles(ratio, load=True) >= 1 + ratio + 2 + ratio + 1
    assert whole_cycles(ratio, load=True, late=True) >= 1 + 2 * ratio + 2 + ratio + 1


def test_clock_marks_the_ramp_ends():
    # at one frequency the trapezoid has no breaks of its own, and a second source marks the end of
    # each ramp through the end of the run
    params = clock_params(7.2, 23)
    lines = clock_source(params).splitlines()
    assert lines[0].startswith("Bclock clock_gate 0 V = ")
    assert "pwl" not in lines[0] and "pulse" not in lines[0]
    words = lines[1].split("pwl(")[1].rstrip(")").split()
    marks = np.array([float(word) for word in words[::2]])[1:]
    assert set(words[1::2]) == {"0"}
    ends = np.sort(np.concatenate([(np.arange(24) + 0.5) * PERIOD, (np.arange(24) + 1) * PERIOD])) + 10e-12
    assert marks == pytest.approx(ends, abs=1e-16)
    assert marks[-1] >= params["tstop"]


def test_warm_start_clock_corners():
    # three cycles at WARM_GHZ, then 1 GHz through the end of the run
    params = clock_params(1.0, 20)
    fast = 1e-9 / WARM_GHZ
    params["tstop"] += 3 * fast - 3e-9
    words = clock_source(params, warm=3).split("pwl(")[1].rstrip(")\n").split()
    moments = np.array([float(word) for word in words[::2]])
    levels = words[1::2]
    assert np.all(np.diff(moments) > 0)
    assert set(levels) == {"{vdd}", "0"}
    # clk rises where the gate falls: the middle of each cycle
    falls = moments[:-1][(np.array(levels[:-1]) == "{vdd}") & (np.array(levels[1:]) == "0")]
    expected = np.concatenate([(np.arange(3) + 0.5) * fast, 3 * fast + (np.arange(17) + 0.5) * 1e-9])
    assert falls[:20] == pytest.approx(expected, abs=1e-16)
    assert moments[-1] >= params["tstop"]


def test_warm_start_is_not_counted():
    # an edge inside the fast cycles does not open the counted period
    waves, out_rises = divider_waves([20, 20])
    result = whole_counts(waves, VDD, 20, PERIOD, start=out_rises[0] + PERIOD)
    assert result["missing"] == 0
    assert result["periods"][0][0] == pytest.approx(out_rises[1])


@pytest.mark.parametrize("counts, wrong", [([21, 20], 1), ([19, 20], 1), ([40, 40], 1), ([20, 20], 0)])
def test_wrong_counts_are_caught(counts, wrong):
    waves, _ = divider_waves(counts)
    assert whole_counts(waves, VDD, 20, PERIOD)["wrong"] == wrong


@pytest.mark.parametrize("counts", [[19, 21, 20], [21, 19, 20]])
def test_two_wrong_periods_in_both_orders(counts):
    waves, _ = divider_waves(counts)
    result = whole_counts(waves, VDD, 20, PERIOD, periods_each=2)
    assert result["wrong"] == 2
    assert sorted(count for _, _, count in result["periods"]) == [19, 21]


def test_missing_period_is_counted():
    # the run stops before the edge that closes the first period
    waves, out_rises = divider_waves([20])
    kept = waves["time"] < out_rises[1] - 0.2 * PERIOD
    waves = {name: values[kept] for name, values in waves.items()}
    result = whole_counts(waves, VDD, 20, PERIOD)
    assert result["wrong"] == 0
    assert result["missing"] == 1


def test_falling_edges_are_not_counted():
    # div_out high for 2, 9 and 4 cycles: periods between falling edges would read 27 and 15
    waves, out_rises = divider_waves([20, 20], tail=6)
    widths = np.array([2, 9, 4]) * PERIOD
    waves["v(div_out)"] = square(waves["time"], out_rises, out_rises + widths)
    assert whole_counts(waves, VDD, 20, PERIOD)["wrong"] == 0
    inverted = dict(waves, **{"v(div_out)": VDD - waves["v(div_out)"]})
    assert whole_counts(inverted, VDD, 20, PERIOD)["wrong"] > 0


def test_reload_latency_and_restart():
    # pulse at 0.37 cycles; the first edge 22.98 cycles later, then two periods of 20
    waves, out_rises = divider_waves([20, 20], lead=23)
    load_at = 0.37 * PERIOD
    result = whole_counts(waves, VDD, 20, PERIOD, load_at, periods_each=2)
    assert result["restart_missed"] == 0
    assert result["latency_cycles"] == pytest.approx((out_rises[0] - load_at) / PERIOD)
    assert result["latency_cycles"] == pytest.approx(22.98, abs=0.01)
    assert result["wrong"] == result["missing"] == 0


def test_ignored_reload_is_caught():
    # the initial state's own first edge comes at four cycles: the pulse did not hold it off
    waves, _ = divider_waves([20, 20], lead=FIRST_EDGE_CYCLES - 1)
    result = whole_counts(waves, VDD, 20, PERIOD, 0.37 * PERIOD)
    assert result["restart_missed"] == 1


def test_edge_before_the_reload_is_caught():
    waves, _ = divider_waves([20, 20, 20], lead=2)
    result = whole_counts(waves, VDD, 20, PERIOD, 10 * PERIOD)
    assert result["restart_missed"] == 1


def test_reload_with_no_edge_after():
    waves, _ = divider_waves([20])
    result = whole_counts(waves, VDD, 20, PERIOD, 60 * PERIOD)
    assert result["restart_missed"] == 1
    assert result["missing"] == 1


def test_no_output_edges_count_as_missing():
    waves, _ = divider_waves([20, 20])
    waves["v(div_out)"] = np.zeros_like(waves["time"])
    assert whole_counts(waves, VDD, 20, PERIOD)["missing"] == 1


def test_missing_wave_fails():
    waves, _ = divider_waves([20, 20])
    del waves["v(clk)"]
    with pytest.raises(MeasureError, match=r"v\(clk\) missing"):
        whole_counts(waves, VDD, 20, PERIOD)


# PRESCALER COUNTS

def prescaler_waves(modulus, periods, period=PERIOD, swing_until=None):
    waves, _ = divider_waves([modulus] * periods, lead=2, high_cycles=2)
    waves["v(q2)"] = waves.pop("v(div_out)")
    if swing_until is not None:
        waves["v(clk)"] = np.where(waves["time"] < swing_until, waves["v(clk)"], 0.0)
    return waves


@pytest.mark.parametrize("modulus", [4, 5])
def test_prescaler_counts_its_modulus(modulus):
    waves = prescaler_waves(modulus, 5)
    assert prescaler_counts(waves, VDD, modulus, PERIOD, warm=1, needed=3) == (0, 0)
    other = 9 - modulus
    assert prescaler_counts(waves, VDD, other, PERIOD, warm=1, needed=3) == (3, 0)


def test_prescaler_short_run_is_missing():
    waves = prescaler_waves(4, 3)
    assert prescaler_counts(waves, VDD, 4, PERIOD, warm=1, needed=3) == (0, 1)


def test_prescaler_driver_that_stops_is_caught():
    # clk stops swinging after 12 cycles; the output keeps dividing a clock the bench can't see
    waves = prescaler_waves(4, 6, swing_until=12 * PERIOD)
    wrong, missing = prescaler_counts(waves, VDD, 4, PERIOD, warm=1, needed=4)
    assert wrong + missing > 0


# DIV_OUT LEVEL

def pulse_with_dip(depth):
    time = np.linspace(0, 1e-9, 2001)
    values = square(time, [0.2e-9], [0.7e-9])
    dip = (time > 0.4e-9) & (time < 0.45e-9)
    values[dip] = depth * VDD
    return time, values


def test_clean_pulse_reads_full():
    time, values = pulse_with_dip(1.0)
    assert high_minimum(time, values, VDD) == pytest.approx(1.0)


def test_dip_to_mid_supply_is_read():
    # a dip to 46% splits the pulse at 50%, and must still read as one pulse that dips
    time, values = pulse_with_dip(0.46)
    assert high_minimum(time, values, VDD) == pytest.approx(0.46)


def test_lowest_of_unequal_pulses_in_both_orders():
    time = np.linspace(0, 2e-9, 4001)
    first = square(time, [0.2e-9, 1.2e-9], [0.6e-9, 1.6e-9])
    for early, late in ((0.8, 0.6), (0.6, 0.8)):
        values = first.copy()
        values[(time > 0.4e-9) & (time < 0.42e-9)] = early * VDD
        values[(time > 1.4e-9) & (time < 1.42e-9)] = late * VDD
        assert high_minimum(time, values, VDD) == pytest.approx(0.6)


def test_samples_on_slow_edges_are_not_read_as_a_dip():
    # 40 ps ramps sampled every 5 ps put a sample at 95% on each edge
    time = np.arange(0, 1e-9, 5e-12)
    values = VDD * np.clip(np.minimum((time - 0.202e-9) / 40e-12, (0.698e-9 - time) / 40e-12), 0, 1)
    assert high_minimum(time, values, VDD) == pytest.approx(1.0)


def test_dip_right_after_the_rise_is_read():
    time = np.arange(0, 1e-9, 5e-12)
    values = VDD * np.clip(np.minimum((time - 0.2e-9) / 40e-12, (0.7e-9 - time) / 40e-12), 0, 1)
    values[(time > 0.245e-9) & (time < 0.26e-9)] = 0.8 * VDD
    assert high_minimum(time, values, VDD) == pytest.approx(0.8)


def test_pulse_that_never_reaches_the_supply_fails():
    time = np.linspace(0, 1e-9, 1001)
    values = 0.8 * square(time, [0.2e-9], [0.7e-9])
    with pytest.raises(MeasureError, match="90%"):
        high_minimum(time, values, VDD)


def test_no_pulse_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError, match="no complete high pulse"):
        high_minimum(time, np.zeros_like(time), VDD)


# COUNTER CLOCK SKEW

def phases(rise_skew, fall_skew):
    time = np.linspace(0, 3e-9, 30001)
    rises = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    clock = square(time, rises, rises + 0.5e-9)
    # the complement falls rise_skew after each clock rise, and rises fall_skew after each fall
    clock_b = VDD - square(time, rises + rise_skew, rises + 0.5e-9 + fall_skew)
    return time, clock, clock_b


def test_skew_of_a_late_complement():
    time, clock, clock_b = phases(20e-12, 20e-12)
    assert phase_skew(time, clock, clock_b, VDD) == pytest.approx(20e-12, abs=0.2e-12)


@pytest.mark.parametrize("rise, fall", [(10e-12, -30e-12), (-30e-12, 10e-12)])
def test_skew_takes_the_larger_edge_in_both_orders(rise, fall):
    time, clock, clock_b = phases(rise, fall)
    assert phase_skew(time, clock, clock_b, VDD) == pytest.approx(30e-12, abs=0.2e-12)


def test_skew_without_edges_fails():
    time, clock, _ = phases(0, 0)
    with pytest.raises(MeasureError, match="no counter clock edges"):
        phase_skew(time, clock, np.zeros_like(time), VDD)


# CLOCK TO OUTPUT

def test_clock_to_output_delay():
    period = 1e-9
    time = np.linspace(0, 10e-9, 100001)
    rises = (np.arange(10) + 0.25) * period
    clock = square(time, rises, rises + period / 2)
    output = square(time, [rises[3] + 40e-12], [rises[5] + 40e-12])
    assert clock_to_output(time, clock, output, VDD, period) == pytest.approx(40e-12, abs=0.2e-12)
    # from a falling clock edge it reads from that edge
    late = square(time, [rises[3] + period / 2 + 70e-12], [rises[6]])
    assert clock_to_output(time, clock, late, VDD, period) == pytest.approx(70e-12, abs=0.2e-12)


def test_clock_to_output_without_output_fails():
    time = np.linspace(0, 2e-9, 2001)
    clock = square(time, [0.5e-9], [1e-9])
    with pytest.raises(MeasureError, match="no div_out edge"):
        clock_to_output(time, clock, np.zeros_like(time), VDD, 1e-9)


# POWER

def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 4e-9, -1e-3, -2e-3)
    # the source delivers 2 mA after 4 ns, 1 mA before
    assert average_power(time, current, VDD, 4e-9, 10e-9) == pytest.approx(2e-3 * VDD, rel=1e-3)
    assert average_power(time, current, VDD, 0.0, 10e-9) == pytest.approx(1.6e-3 * VDD, rel=1e-2)


def test_power_of_an_empty_window_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="power window"):
        average_power(time, np.full_like(time, -1e-3), VDD, 9.95e-9, 10e-9)


# PRESCALER HARNESS

def test_flatten_expands_symbols_with_their_sizes():
    ports, lines = flatten((CASES / "divider_symbols.sp").read_text(), "pll_div")
    assert ports == ["vdd", "vss", "clk", "div_out"]
    assert "N1_xbuffer clock clk vdd vdd pmos_rvt l=20n nfin=3 asej={8e-16*3}" in lines
    assert "N2_xbuffer clock clk vss vss nmos_rvt l=20n nfin=2 asej={8e-16*2}" in lines
    # a size handed down two levels, an inner net by its hierarchical name
    assert "N1_xflop_xinner div_out xflop.node vdd vdd pmos_rvt l=20n nfin=4" in lines
    assert "Cwire_node_xflop xflop.node vss {0.15f*wire_div}" in lines
    assert "xprescaler vdd vss clock div_out pll_prescaler" in lines


def test_flatten_with_a_short_instance_fails():
    text = (CASES / "divider_symbols.sp").read_text().replace("xbuffer clk clock vdd vss", "xbuffer clk clock vdd")
    with pytest.raises(MeasureError, match="xbuffer has 3 nets for 4 ports"):
        flatten(text, "pll_div")


def test_harness_keeps_buffer_and_port_loads():
    text = harness((CASES / "divider_harness.sp").read_text(), "prescaler_conventional")
    lines = text.splitlines()
    assert lines[0] == ".subckt prescaler_harness vdd vss clk modulus_b q1 q2 q2_b q3"
    assert lines[-2] == "Xprescaler vdd vss clock modulus_b q1 q2 q2_b q3 prescaler_conventional"
    names = [line.split()[0] for line in lines[1:-2]]
    # buffer N1 to N4, loads on q2 (N5, N6) and on clock (N8); N7 and N9 hang on no kept net
    assert sorted(name for name in names if name.startswith("N")) == ["N1", "N2", "N3", "N4", "N5", "N6", "N8"]
    assert "N8 load_sync_master clock load_sync_input vss nmos_rvt l=20n nfin=1" in lines
    assert "Croute_clock clock vss {0.64f*wire_div}" in lines
    assert "Cwire_count_clock_a load_count_clock_a vss {0.15f*wire_div}" in lines
    assert not any(line.startswith("Cwire_count_clock ") for line in lines)


def test_harness_without_prescaler_fails():
    with pytest.raises(MeasureError, match="xprescaler"):
        harness((CASES / "divider_harness_no_prescaler.sp").read_text(), "pll_prescaler")


def test_harness_with_a_buffer_it_cannot_read_fails():
    with pytest.raises(MeasureError, match="not an inverter"):
        harness((CASES / "divider_harness_stacked_buffer.sp").read_text(), "pll_prescaler")


def test_harness_without_pll_div_fails():
    with pytest.raises(MeasureError, match="pll_div missing"):
        harness(".subckt pll_prescaler vdd vss clock modulus_b q1 q2 q2_b q3\n.ends\n", "pll_prescaler")


# REFERENCE PRESCALER

def flip_flop_devices(lines):
    """(stage net, gate, model, fins) of each TSPC flip-flop device, by flip-flop, stacks left out."""
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("N"):
            continue
        drain, gate = words[1], words[2]
        fins = next(int(word.split("=")[1]) for word in words if word.startswith("nfin="))
        for flop, output in (("ff1", "q1"), ("ff2", "q2_b"), ("ff3", "q3")):
            stage = {f"{flop}_second": "second", f"{flop}_foot2": "foot2", f"{flop}_foot3": "foot3",
                     output: "output"}.get(drain)
            if drain == f"{flop}_first" and gate == "clock":
                stage = "first"
            if stage:
                role = "clock" if gate == "clock" else "data"
                devices.setdefault(flop, []).append((stage, role, words[5], fins))
    return {flop: sorted(found) for flop, found in devices.items()}


def test_conventional_flip_flops_match_pll_prescaler():
    netlist = ROOT / "build" / "cells" / "pll_div.sp"
    assert netlist.exists(), "run make first: build/cells/pll_div.sp is missing"
    _, merged = flatten(netlist.read_text(), "pll_prescaler", keep=())
    # the flip-flop symbols' inner nets under the conventional prescaler's names
    stages = {"first": "first", "second": "second", "second_foot": "foot2", "output_foot": "foot3"}
    names = {f"xff{index}.{inner}": f"ff{index}_{outer}" for index in (1, 2, 3) for inner, outer in stages.items()}
    merged = [" ".join(names.get(word, word) for word in line.split()) for line in merged]
    _, conventional = subcircuit((ROOT / "benches" / "prescaler_conventional.sp").read_text(),
                                 "prescaler_conventional")
    merged_devices = flip_flop_devices(merged)
    assert set(merged_devices) == {"ff1", "ff2", "ff3"}
    assert flip_flop_devices(conventional) == merged_devices
    # the input devices of each first stage, and FF2's output inverter
    def inputs(lines, flop, data):
        return sorted((line.split()[5], line.split()[6]) for line in lines
                      if line.split()[1] == f"{flop}_first" and line.split()[2] in data)
    assert set(inputs(conventional, "ff1", ("ff1_input",))) <= set(inputs(merged, "ff1", ("q2", "q3")))
    assert set(inputs(conventional, "ff3", ("ff3_input",))) <= set(inputs(merged, "ff3", ("q2_b", "modulus_b")))
    inverter = [line.split()[5:7] for line in merged if line.split()[1] == "q2"]
    assert [line.split()[5:7] for line in conventional if line.split()[1] == "q2"] == inverter


# FILES

def write_waves(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


def test_read_waves_round_trip(tmp_path):
    waves, _ = divider_waves([20, 20])
    path = tmp_path / "divider_waves.txt"
    write_waves(path, waves)
    read = read_waves(path)
    assert set(read) == set(waves)
    assert whole_counts(read, VDD, 20, PERIOD)["wrong"] == 0


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_waves(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["divider_waves_garbled.txt", "divider_waves_short_row.txt",
                                  "divider_waves_empty.txt", "divider_waves_header_only.txt",
                                  "divider_waves_time_back.txt"])
def test_read_waves_bad_file(name):
    with pytest.raises(MeasureError, match="waveform file"):
        read_waves(CASES / name)


def test_divided_periods_start():
    waves, out_rises = divider_waves([20, 20, 20])
    periods, _, edges = divided_periods(waves["time"], waves["v(clk)"], waves["v(div_out)"], VDD,
                                        start=out_rises[1])
    assert len(periods) == 2 and edges[0] == pytest.approx(out_rises[1])


def test_unbuffered_harness_exposes_the_clock_net():
    text = harness((CASES / "divider_harness.sp").read_text(), "pll_prescaler", buffered=False)
    lines = text.splitlines()
    assert lines[0] == ".subckt prescaler_harness vdd vss clock modulus_b q1 q2 q2_b q3"
    names = [line.split()[0] for line in lines[1:-2]]
    # no buffer: loads on q2 (N5, N6) and on clock (N8) stay, with the clock's route load
    assert sorted(name for name in names if name.startswith("N")) == ["N5", "N6", "N8"]
    assert "Croute_clock clock vss {0.64f*wire_div}" in lines
    assert not any(line.startswith("Cwire_clock_b ") for line in lines)


# RETRIES

def test_stalled_marked_clock_reruns_with_the_pulse(tmp_path, monkeypatch, capsys):
    seen = []

    def run(deck, folder, params):
        seen.append(((folder / "integration.spice").read_text(), (folder / "clock.spice").read_text()))
        if len(seen) < 3:
            (folder / "divider.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 4.44874e-10, '
                                                'timestep = 6.9e-24: trouble with node "clk"\n')
            raise spice.BenchError("stalled")
        return {"points": 1.0}

    monkeypatch.setattr(spice, "run", run)
    params = clock_params(7.2, 23)
    clocks = [clock_source(params), clock_source(params, marked=False)]
    assert divider.run_with_retries(Path("divider.sp"), tmp_path, params, "vntol=1e-3", clocks) == {"points": 1.0}
    options = [integration.split()[1:] for integration, _ in seen]
    assert options == [["method=trap", "reltol=3e-3", "vntol=1e-3"]] * 2 + [
        ["method=trap", "reltol=3e-3", "trtol=1", "vntol=1e-3"]]
    assert [clock.split()[0] for _, clock in seen] == ["Bclock", "Vclock", "Vclock"]
    assert sorted(path.name for path in tmp_path.glob("*.stalled*.log")) == ["divider.stalled0.log",
                                                                           "divider.stalled1.log"]
    # the retries are told in the bench's words, not in ngspice's
    told = capsys.readouterr().err.splitlines()
    assert told[0].startswith(f"{tmp_path.name}: time step collapsed at 0.4449 ns on clk; retrying with")
    assert told[0].endswith("and the next clock source")
    assert not any("timestep too small" in line.lower() for line in told)
