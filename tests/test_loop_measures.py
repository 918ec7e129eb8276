import re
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


# RING RUNS

def test_search_stop_from_the_two_nearest_codes():
    from lomswallowpll.loop import ring_stop, search_stop
    longest = 7e-9
    assert search_stop({}, 32, longest) == longest
    assert search_stop({32: 4e9}, 16, longest) == longest
    # period linear in the code: 250 ps at 32, 200 ps at 16, so 175 ps at 8
    stop = search_stop({32: 4e9, 16: 5e9}, 8, longest)
    assert stop == pytest.approx(1.15 * 21 * 175e-12 + 0.3e-9, rel=1e-3)
    assert stop == pytest.approx(ring_stop(1 / 175e-12))
    # never past the longest run, in either order of the known codes
    assert search_stop({16: 5e9, 32: 4e9}, 63, longest) == longest
    assert search_stop({16: 5e9, 32: 4e9}, 8, longest) == search_stop({32: 4e9, 16: 5e9}, 8, longest)


def test_ring_runs_sized_from_the_frequency():
    from lomswallowpll.loop import SEARCH_FLOOR, ring_stop
    # 20 rises at 6 GHz fit the run sized for it, and a 4 GHz ring needs half as long again
    assert ring_stop(6e9) > 21 / 6e9
    assert ring_stop(4e9) == pytest.approx(0.3e-9 + 1.5 * (ring_stop(6e9) - 0.3e-9))
    # the search's longest run at N = 16 holds 20 rises of a ring at its floor below 4 GHz
    assert ring_stop(SEARCH_FLOOR * 4e9) > 21 / (SEARCH_FLOOR * 4e9)


def test_ring_frequency_from_the_eighth_to_the_twentieth_rise():
    from lomswallowpll.loop import rise_frequency
    times = np.arange(0, 5e-9, 1e-12)
    # first cycles fast, as from the operating point, then 5 GHz
    phase = np.where(times < 1e-9, times * 5.2e9, 1e-9 * 5.2e9 + (times - 1e-9) * 5e9)
    ring = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    assert rise_frequency(times, ring, 0.35) == pytest.approx(5e9, rel=1e-4)
    # a ring too slow for 20 rises in the run reads None, not a wrong frequency
    assert rise_frequency(times, 0.35 + 0.35 * np.sin(2 * np.pi * times * 3e9), 0.35) is None


def test_search_drops_a_trial_below_the_floor_and_measures_candidates(tmp_path, monkeypatch):
    from lomswallowpll import loop

    # a ring whose frequency falls 2% a code from 8 GHz at code 0
    def frequency_of(band):
        return 8e9 * 0.98 ** band

    runs = []

    def ring_frequency(folder, corner, band, vcontrol, hold, stop, name):
        runs.append((band, stop, name))
        frequency = frequency_of(band)
        return frequency if stop >= loop.ring_stop(frequency) else None

    monkeypatch.setattr(loop, "ring_frequency", ring_frequency)
    monkeypatch.setattr(loop.spice, "run", lambda *args, **kwargs: {"vmid": 0.35})
    target = 4e9
    band, frequency, vmid = loop.choose_band(tmp_path, {"vdd": 0.7}, target)
    expected = min(range(64), key=lambda code: abs(frequency_of(code) - target))
    assert band == expected and frequency == frequency_of(band)
    longest = loop.ring_stop(loop.SEARCH_FLOOR * target)
    assert all(stop <= 2 * longest for _, stop, _ in runs)
    # the first trial, code 32, is far below the floor and runs once
    assert [run for run in runs if run[0] == 32] == [(32, longest, "ring_32_0.350_1.sp")]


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


def test_retry_takes_the_wider_shunt_off_the_bias_filter(tmp_path, monkeypatch):
    from lomswallowpll import loop

    decks = []

    def run(deck, folder, params=None, timeout=None, name=None):
        text = Path(deck).read_text()
        decks.append(text)
        if ".options rshunt=1e9" in text:
            (Path(folder) / name).with_suffix(".log").write_text("operating point could not be simulated\n")
            raise BenchError("no operating point")
        return {}

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "RETRIES", [])
    loop.run_deck("benches/loop.sp", tmp_path, {}, name="loop.sp")
    first, retry = decks
    # the removal follows the shunt, a tenth of it
    assert re.search(r"^rno_shunt_bias xpll\.xring\.bias_ring 0 -3.33333e8$", first, re.MULTILINE)
    assert re.search(r"^rno_shunt_bias xpll\.xring\.bias_ring 0 -3.33333e\+07$", retry, re.MULTILINE)
    assert ".options rshunt=1e8" in retry and "rshunt=1e9" not in retry
    # the leakage run takes the same removal, at the ring's own level
    assert loop.bias_unshunt() == "rno_shunt_bias xring.bias_ring 0 -3.33333e8\n"


def test_bias_drift_after_release():
    from lomswallowpll.loop import bias_drift
    times = np.linspace(0, 100e-9, 1001)
    # a 0.1 mV step at 10 ns, then a fall of 1 uV a ns
    bias = 0.55 + np.where(times > 10e-9, 1e-4 - 1e-6 * (times - 10e-9) / 1e-9, 0.0)
    drift = bias_drift(times, bias, 10e-9, 60e-9, 100e-9)
    assert drift["step"] == pytest.approx(1e-4 - 5e-6, abs=1e-8)
    assert drift["drift"] == pytest.approx(-85e-6, abs=1e-8)
    assert drift["window"] == pytest.approx(-40e-6, abs=1e-8)
    with pytest.raises(BenchError):
        bias_drift(times, bias, 10e-9, 12e-9, 100e-9)


def test_settling_run_reruns_at_the_short_step_only_when_the_step_collapses(tmp_path, monkeypatch):
    from lomswallowpll import loop

    steps = []

    def run_deck(deck, folder, params, name=None, block=False):
        steps.append((params["tmax"], name))
        if params["tmax"] == loop.SETTLING_STEPS[0] and failure:
            raise BenchError(failure)
        return {}

    monkeypatch.setattr(loop, "run_deck", run_deck)
    monkeypatch.setattr(loop, "settling_top", lambda folder: None)
    monkeypatch.setattr(loop, "check_unshunts", lambda *args, **kwargs: {})
    for name in ("cells.spice", "standin.spice"):
        (tmp_path / name).write_text("")
    arguments = (tmp_path, 10, 18, 24, 250e6, 8e-9, 7e-9, 360e-9, {})
    failure = None
    assert loop.settling_run(*arguments) == 1
    failure = "loop_settle.sp: doAnalyses: TRAN:  Timestep too small; time = 1.07e-08"
    assert loop.settling_run(*arguments) == 2
    assert steps == [("12p", "loop_settle.sp"), ("12p", "loop_settle.sp"), ("6p", "loop_settle_6p.sp")]
    # any other failure stops the bench
    failure = "loop_settle.sp: singular matrix"
    with pytest.raises(BenchError):
        loop.settling_run(*arguments)
    # ngspice exits 1 on a collapsed step, and only the log says why
    steps.clear()
    failure = "loop_settle.sp: ngspice exited 1"
    (tmp_path / "loop_settle.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.07145e-08\n")
    assert loop.settling_run(*arguments) == 2
    assert steps == [("12p", "loop_settle.sp"), ("6p", "loop_settle_6p.sp")]


def test_shunted_nodes_count_the_sources_and_drains_on_a_net():
    from lomswallowpll.loop import check_unshunts, shunted_nodes
    netlist = """.subckt pair a b vdd vss
N1 a b vss vss nmos_rvt l=20n nfin=2
N2 b a vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt pll_top vdd vss x y
xone x y vdd vss pair
xtwo y inner vdd vss pair
N3 x
+ y x vss nmos_rvt l=20n nfin=2
C1 inner vss 1f
.ends pll_top
"""
    # x: xone.N1's drain, N3's drain and source; y: xone.N2's drain, xtwo.N1's drain
    assert shunted_nodes(netlist, "x") == 4
    assert shunted_nodes(netlist, "y") == 3
    assert shunted_nodes(netlist, "inner") == 2
    with pytest.raises(BenchError):
        shunted_nodes(netlist, "x", top="missing")
    with pytest.raises(BenchError):
        check_unshunts(netlist)
