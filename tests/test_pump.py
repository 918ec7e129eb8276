import re
from pathlib import Path

import pytest

import numpy

from lomswallowpll.pump import (MISMATCH_CELLS, SIGMA_VT, currents_from_charges, filter_capacitors, find_offset,
                                period_charges, with_mismatch)
from lomswallowpll.spice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
WIDTHS = (100e-12, 250e-12)


# FILTER CAPACITORS

def test_filter_capacitors_scaled_and_from_the_filter_only():
    series, shunt = filter_capacitors((CASES / "pump_filter_good.sp").read_text(), 1.1)
    assert series == pytest.approx(8.8e-12, rel=1e-9)
    assert shunt == pytest.approx(198e-15, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("pump_filter_missing.sp", "missing"),
    ("pump_filter_garbled.sp", "cannot read"),
])
def test_filter_capacitors_bad_netlist_fails(name, message):
    with pytest.raises(BenchError, match=message):
        filter_capacitors((CASES / name).read_text(), 1.0)


# PERIOD CHARGES

def test_period_charges_from_both_nodes():
    results = {"control_uv_1": 5.0, "zero_uv_1": 1.0, "control_uv_2": 2.0, "zero_uv_2": 2.0}
    charges = period_charges(results, 8e-12, 0.2e-12, 2)
    assert charges == pytest.approx([9e-18, 7.4e-18], rel=1e-9)


def test_period_charges_missing_reading_fails():
    with pytest.raises(BenchError, match="zero_uv_2"):
        period_charges({"control_uv_1": 5.0, "zero_uv_1": 1.0, "control_uv_2": 2.0}, 8e-12, 0.2e-12, 2)


# CURRENTS

def charges_for(up, down, edge=0.02e-15):
    short, long = WIDTHS
    return [(up - down) * short + edge, (up - down) * long + edge, up * long - down * short + edge,
            up * short - down * long + edge]


@pytest.mark.parametrize("up, down", [(50e-6, 45e-6), (45e-6, 50e-6)])
def test_currents_known_answer_in_both_orders(up, down):
    assert currents_from_charges(charges_for(up, down), WIDTHS) == pytest.approx((up, down), rel=1e-9)


@pytest.mark.parametrize("charges", [[1e-15, 2e-15, 3e-15], charges_for(-5e-6, 50e-6)])
def test_currents_bad_input_fails(charges):
    with pytest.raises(BenchError):
        currents_from_charges(charges, WIDTHS)


# STATIC OFFSET

def linear(current, offset, calls, probe_current=None):
    """Net charge of a pump with this up current whose static offset is offset."""
    def net_charge(skew, probe):
        calls.append((skew, probe))
        return current * (skew - offset), (probe_current or current) if probe else None, skew
    return net_charge


@pytest.mark.parametrize("offset", [3.2e-12, -3.2e-12])
def test_offset_known_answer_and_sign(offset):
    calls = []
    skew, residual, runs, kept = find_offset(linear(45e-6, offset, calls))
    assert skew == pytest.approx(offset, abs=0.05e-12)
    assert abs(residual) < 0.5e-12
    assert runs == len(calls) == 2
    assert kept == skew


def test_offset_ends_on_a_run_held_at_one_skew():
    calls = []
    skew, _, runs, _ = find_offset(linear(45e-6, 0.1e-12, calls))
    assert [probe for _, probe in calls] == [True, False]
    assert skew == pytest.approx(0.1e-12, abs=0.05e-12)
    assert runs == 2


def test_offset_secant_when_the_probe_slope_is_wrong():
    calls = []
    skew, residual, runs, _ = find_offset(linear(30e-6, 8e-12, calls, probe_current=60e-6))
    assert skew == pytest.approx(8e-12, abs=1e-12)
    assert abs(residual) < 0.5e-12
    assert 2 < runs <= 5


def test_offset_flat_charge_fails():
    with pytest.raises(BenchError, match="does not grow"):
        find_offset(lambda skew, probe: (1e-15, 0.0 if probe else None, None))


def test_offset_run_count_is_bounded():
    calls = []

    def noisy(skew, probe):
        calls.append(skew)
        return 45e-6 * (skew - 2e-12) + (1e-15 if len(calls) % 2 else -1e-15), 45e-6 if probe else None, None

    with pytest.raises(BenchError, match="not found"):
        find_offset(noisy, runs=4)
    assert len(calls) == 4


def test_offset_noisy_charge_is_bracketed():
    calls = []

    def wobbly(skew, probe):
        calls.append(skew)
        # 20 aC of deterministic wobble on 45 uA, the offset at 5 ps
        charge = 45e-6 * (skew - 5e-12) + 20e-18 * ((-1) ** len(calls))
        return charge, 20e-6 if probe else None, skew

    skew, residual, runs, _ = find_offset(wobbly)
    assert skew == pytest.approx(5e-12, abs=1e-12)
    assert abs(residual) < 0.5e-12


# MISMATCH

def subcircuits(text):
    cells, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            cells[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None:
            cells[cell].append(words)
    return cells


def flat_devices(cells, cell, path=""):
    """(instance path, device words) of every transistor below cell."""
    devices = []
    for words in cells[cell]:
        if words[0][0].upper() == "N":
            devices.append((path + words[0], words))
        elif words[0][0].upper() == "X":
            child = [word for word in words if "=" not in word][-1]
            if child in cells:
                devices += flat_devices(cells, child, f"{path}{words[0]}.")
    return devices


def offsets(text, cell):
    found = {}
    for path, words in flat_devices(subcircuits(text), cell):
        draws = [word for word in words if word.startswith("delvtrand=")]
        assert len(draws) == 1, f"{path}: {len(draws)} offsets"
        found[path] = float(draws[0].split("=")[1])
    return found


def test_mismatch_known_draws_follow_each_instance_size():
    text = (CASES / "pump_mismatch_hierarchy.sp").read_text()
    found = offsets(with_mismatch(text, 7), "pll_cp")
    # depth first: xone has nfin_p doubled; Nfoot last
    fins = {"xfirst.xone.N1": 6, "xfirst.xone.N2": 2, "xfirst.xtwo.N1": 3, "xfirst.xtwo.N2": 2,
            "xsecond.xone.N1": 12, "xsecond.xone.N2": 4, "xsecond.xtwo.N1": 6, "xsecond.xtwo.N2": 4,
            "Nfoot": 8}
    generator = numpy.random.default_rng(7)
    expected = {path: generator.normal(0, SIGMA_VT / count ** 0.5) for path, count in fins.items()}
    assert list(found) == list(expected)
    assert found == pytest.approx(expected, rel=1e-5)


def test_mismatch_two_instances_of_one_child_differ():
    text = (CASES / "pump_mismatch_hierarchy.sp").read_text()
    mismatched = with_mismatch(text, 1)
    found = offsets(mismatched, "pll_cp")
    assert found["xfirst.xone.N1"] != found["xsecond.xone.N1"]
    assert found["xfirst.xtwo.N2"] != found["xsecond.xtwo.N2"]
    assert len(set(found.values())) == len(found)
    # a cell outside the list keeps its shared child and draws nothing
    assert "delvtrand" not in "".join(" ".join(words) for words in subcircuits(mismatched)["pll_vco_inverter"])
    assert with_mismatch(text, 1) == mismatched
    assert with_mismatch(text, 2) != mismatched


def test_mismatch_unreadable_size_fails():
    text = (CASES / "pump_mismatch_hierarchy.sp").read_text().replace("nfin=nfin_n asej", "nfin=width asej")
    with pytest.raises(BenchError, match="unreadable size"):
        with_mismatch(text, 1)


@pytest.mark.parametrize("cell", ["pll_pfd", "pll_cp", "pll_lf"])
def test_mismatch_one_draw_per_transistor_of_the_built_cell(cell):
    netlist = ROOT / "build" / "cells" / f"{cell}.sp"
    assert netlist.exists(), f"run make first: build/cells/{cell}.sp is missing"
    text = netlist.read_text()
    assert cell in MISMATCH_CELLS
    mismatched = with_mismatch(text, 3)
    found = offsets(mismatched, cell)
    assert len(found) == len(flat_devices(subcircuits(text), cell))
    assert mismatched.count("delvtrand=") == len(found)
    assert len(set(found.values())) == len(found)


# INNER NODE NAMES

DRAWN_CELLS = ("pll_pfd", "pll_cp", "pll_lf", "pll_outbuf")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances_and_nets(text):
    """Each subcircuit's instances (lower-case name to cell) and nets."""
    cells, cell = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            cells[cell] = ({}, {word for word in words[2:] if "=" not in word})
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and not words[0].startswith("."):
            nets = [word for word in words[1:] if "=" not in word]
            if words[0][0].upper() == "X":
                cells[cell][0][words[0].lower()] = nets[-1]
                nets = nets[:-1]
            elif words[0][0].upper() == "N":
                nets = nets[:4]
            else:
                nets = nets[:2]
            cells[cell][1].update(nets)
    return cells


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_inner_nodes_that_benches_read_exist(deck):
    built = [ROOT / "build" / "cells" / f"{cell}.sp" for cell in DRAWN_CELLS]
    assert all(path.exists() for path in built), "run make first: a drawn cell's netlist is missing"
    cells = instances_and_nets("\n".join(path.read_text() for path in built)
                               + (ROOT / "spice" / "pll_top.sp").read_text())
    text = (ROOT / "benches" / deck).read_text()
    top = {words[0].lower(): [word for word in words if "=" not in word][-1]
           for words in (line.split() for line in joined_lines(text)) if words and words[0][0] in "Xx"}
    for reference in re.findall(r"\bv\(\s*(x[\w.]+)\s*\)", text, re.IGNORECASE):
        parts = reference.lower().split(".")
        visited = [top.get(parts[0])]
        for name in parts[1:-1]:
            visited.append(cells[visited[-1]][0].get(name) if visited[-1] in cells else None)
        if not set(visited) & set(DRAWN_CELLS):
            continue
        assert visited[-1] in cells, f"{deck}: v({reference}) names no instance path"
        assert parts[-1] in cells[visited[-1]][1], f"{deck}: no net {parts[-1]} in {visited[-1]} for v({reference})"


# FALLBACK TO THE DEFAULT RELTOL

def fake_lock_deck(log, offset=6e-12, current=45e-6, series=8e-12):
    """spice.run of the lock deck: no operating point at reltol=1e-5, else a charge linear in skew."""
    from lomswallowpll import spice

    def run(deck, folder, params=None, timeout=None, name=None):
        strict = "reltol=1e-5" in Path(deck).read_text()
        log.append(strict)
        if strict:
            (Path(folder) / name).with_suffix(".log").write_text("operating point could not be simulated\n")
            raise spice.BenchError("no operating point")
        skew, step = float(params["skew"]), float(params["step"])
        first = current * (skew - offset)
        second = first + current * (skew + step - offset)
        return {"vmid": 0.35, "power": 1e-4, "release_start": 0.35, "release_edge": 0.35,
                "control_uv_1": 0.0, "zero_uv_1": 1e6 * first / series,
                "control_uv_2": 0.0, "zero_uv_2": 1e6 * second / series}
    return run


def test_a_seed_that_fell_back_once_runs_at_the_default_reltol_after(tmp_path, monkeypatch):
    from lomswallowpll import pump

    for item in ("header.spice", ".spiceinit"):
        (tmp_path / item).write_text("* empty\n")
    attempts = []
    monkeypatch.setattr(pump.spice, "run", fake_lock_deck(attempts))
    monkeypatch.setattr(pump.ring_input, "at_corner", lambda folder: 15.8e-15)
    fallbacks = []
    skew, _, runs, _ = pump.offset_search(tmp_path, "* cells\n", 18, 0, (8e-12, 0.2e-12), fallbacks=fallbacks)
    assert skew == pytest.approx(6e-12, abs=0.5e-12)
    # one failed try at 1e-5, then every run straight at the default
    assert attempts == [True] + [False] * runs
    assert fallbacks == [1] * runs


# SIZES

@pytest.mark.parametrize("text, value", [("60n", 60e-9), ("{2*nfin_p}", 6.0), ("1.5e-9", 1.5e-9), ("3meg", 3e6),
                                         ("2", 2.0), ("{8e-16*nfin_p}", 2.4e-15)])
def test_size_with_a_spice_scale(text, value):
    from lomswallowpll.pump import _value
    assert _value(text, {"nfin_p": 3}) == pytest.approx(value, rel=1e-12)


# LOCK WINDOW

WINDOW_CHECK_WIDTH = 76.60625e-12


def window_check_errors(width=WINDOW_CHECK_WIDTH):
    """The errors of tests/cases/pump_window_checks.log: the dropped first cycle, then the checks."""
    return [0.0, 2 * width, -2 * width, width / 2, -width / 2, width, -width, 3 * width, -3 * width]


def test_feedback_source_keeps_each_edge_in_its_cycle():
    from lomswallowpll.pump import WINDOW_PERIOD, feedback_source
    errors = [0.0, 0.4e-9, -0.4e-9, 12e-12]
    text = feedback_source(errors)
    times = [float(line.split()[1]) for line in text.splitlines() if line.startswith("+")]
    assert times == sorted(times) and len(set(times)) == len(times)
    rises = times[0::4]
    assert rises == pytest.approx([1e-9 + index * WINDOW_PERIOD + error for index, error in enumerate(errors)])
    assert ".csparam cycles=4" in text


@pytest.mark.parametrize("errors", [[], [0.41e-9], [0.0, -0.5e-9]])
def test_feedback_source_refuses_an_empty_run_or_a_far_edge(errors):
    from lomswallowpll.pump import feedback_source
    with pytest.raises(BenchError):
        feedback_source(errors)


def test_window_cycles_read_from_a_window_run():
    from lomswallowpll.pump import window_cycles
    from lomswallowpll.spice import results
    cycles = window_cycles(results((CASES / "pump_window_checks.log").read_text(), "case"), window_check_errors())
    assert [cycle["inside"] for cycle in cycles] == [True, False, False, True, True, False, True, False, False]
    assert [cycle["wide"] for cycle in cycles] == [True] * 7 + [False] * 2
    assert cycles[5]["pulse"] == pytest.approx(77.762e-12)
    assert cycles[5]["slack"] == pytest.approx(-18.416e-12)


@pytest.mark.parametrize("name, message", [
    ("pump_window_midlevel.log", "0.48 of the supply"),
    ("pump_window_slipped.log", "pulse difference 91.20 ps"),
    ("pump_window_missing.log", "slack_ps_9"),
])
def test_window_cycles_bad_run_fails(name, message):
    from lomswallowpll.pump import window_cycles
    from lomswallowpll.spice import results
    with pytest.raises(BenchError, match=message):
        window_cycles(results((CASES / name).read_text(), "case"), window_check_errors())


def window_detector(up_leads, down_leads, calls, slope=0.9):
    """run_cycles of a detector whose window turns outside beyond these edges (s)."""
    def run(errors):
        calls.append(list(errors))
        cycles = []
        for error in errors:
            edge = up_leads if error > 0 else down_leads
            cycles.append({"error": error, "inside": abs(error) < edge, "wide": abs(error) < 2 * edge,
                           "pulse": error, "slack": slope * (edge - abs(error))})
        return cycles
    return run


@pytest.mark.parametrize("guess", [60e-12, 20e-12, 150e-12])
def test_window_flips_known_edges_of_both_signs(guess):
    from lomswallowpll.pump import window_flips
    calls = []
    flips, runs, readings = window_flips(window_detector(66.3e-12, 67.8e-12, calls), guess)
    assert flips[1] == pytest.approx(66.3e-12, abs=0.5e-12)
    assert flips[-1] == pytest.approx(67.8e-12, abs=0.5e-12)
    assert runs == len(calls) and len(readings) == sum(len(errors) for errors in calls)
    # each run reads the signs in order, each from its smaller errors up
    for errors in calls:
        for sign in (1, -1):
            levels = [abs(error) for error in errors if error * sign > 0]
            assert levels == sorted(levels)


def test_window_flips_inside_beyond_outside_fails():
    from lomswallowpll.pump import window_flips

    def run(errors):
        return [{"error": error, "inside": not 50e-12 < abs(error) < 70e-12} for error in errors]

    with pytest.raises(BenchError, match="reads inside at"):
        window_flips(run, 60e-12)


def test_window_flips_run_count_is_bounded():
    from lomswallowpll.pump import window_flips
    calls = []
    with pytest.raises(BenchError, match="not found"):
        window_flips(window_detector(66.3e-12, 67.8e-12, calls), 60e-12, runs=2)
    assert len(calls) == 2


def test_window_slope_near_each_edge():
    from lomswallowpll.pump import window_flips, window_slope
    flips, _, readings = window_flips(window_detector(66.3e-12, 67.8e-12, [], slope=0.85), 60e-12)
    assert window_slope(readings, flips) == pytest.approx({1: 0.85, -1: 0.85})
    with pytest.raises(BenchError, match="too few"):
        window_slope(readings[:2], flips)


def test_window_misreads_count_each_kind():
    from lomswallowpll.pump import window_checks, window_misreads
    width = 60e-12
    good = [{"error": error, "inside": abs(error) < width, "wide": abs(error) < 2 * width}
            for error in window_checks(width)]
    assert window_misreads(width, good) == 0
    bad = [dict(cycle) for cycle in good]
    bad[0]["inside"] = True   # 2 W inside
    bad[3]["inside"] = False  # W / 2 outside
    bad[4]["wide"] = False    # wide outside at W
    bad[7]["wide"] = True     # wide inside at 3 W
    assert window_misreads(width, bad) == 4


def test_window_readings_carry_the_window_shift_toward_its_edge():
    from lomswallowpll.pump import window_readings
    slopes = {1: 0.8, -1: 1.0}
    # the nominal lock run sits 0.5 ps of slack above the deck at its pulse; seed 1's window is 2 ps
    # of slack short at +20 ps, seed 2's 3 ps long at -30 ps, seed 3 reads the deck with 0.5 ps to carry
    locks = [(1e-12, 40.5e-12), (20e-12, 22.5e-12), (-30e-12, 28.5e-12), (10e-12, 32.1e-12)]
    references = [(1e-12, 40e-12), (20e-12, 24e-12), (-30e-12, 25e-12), (10.5e-12, 31.2e-12)]
    readings = window_readings(locks, references, slopes)
    assert readings == pytest.approx([1e-12, 20e-12 + 2e-12 / 0.8, -30e-12 + 3e-12, 10e-12], abs=1e-16)
    with pytest.raises(BenchError, match="do not pair"):
        window_readings(locks, references[:3], slopes)


def test_window_bound_known_answer():
    from lomswallowpll.pump import window_bound
    mean, sigma, bound = window_bound([-2e-12, 4e-12, 1e-12])
    assert mean == pytest.approx(1e-12)
    assert sigma == pytest.approx(3e-12)
    assert bound == pytest.approx(13e-12)
    with pytest.raises(BenchError):
        window_bound([1e-12])
    with pytest.raises(BenchError):
        window_bound([1e-12, float("nan")])


def test_mismatch_window_draws_from_a_second_stream():
    text = (CASES / "pump_mismatch_window.sp").read_text()
    found = offsets(with_mismatch(text, 5), "pll_pfd")
    found.update(offsets(with_mismatch(text, 5), "pll_cp"))
    # without the window every other device keeps its draw, in netlist order
    bare = text.replace("xwindow_delay1 in window vdd vss pll_pfd_delay_stage nfin=1 length=60n\n", "")
    kept = offsets(with_mismatch(bare, 5), "pll_pfd")
    kept.update(offsets(with_mismatch(bare, 5), "pll_cp"))
    assert {path: found[path] for path in kept} == kept
    first = numpy.random.default_rng(5)
    assert kept["Nfirst"] == pytest.approx(first.normal(0, SIGMA_VT / 2 ** 0.5), rel=1e-5)
    assert kept["Nlast"] == pytest.approx(first.normal(0, SIGMA_VT / 2), rel=1e-5)
    second = numpy.random.default_rng([5, 1])
    assert [found["xwindow_delay1.N1"], found["xwindow_delay1.N2"]] == pytest.approx(
        [second.normal(0, SIGMA_VT), second.normal(0, SIGMA_VT)], rel=1e-5)


# RING GAIN

def test_spur_needs_the_fastest_n_alone_when_every_n_shares_a_code():
    from lomswallowpll.pump import spur_divisors
    assert spur_divisors({16: 18, 20: 18, 24: 18}) == (24,)
    assert spur_divisors({16: 20, 20: 18, 24: 18}) == (16, 20, 24)


def fake_stalled_deck(log, stalls):
    """spice.run of the lock deck: the time step stalls unless chgtol is set, for the first stalls runs."""
    from lomswallowpll import spice

    def run(deck, folder, params=None, timeout=None, name=None):
        careful = ".options chgtol=1e-16" in Path(deck).read_text()
        log.append(careful)
        if not careful and len(log) <= stalls:
            (Path(folder) / name).with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spice.BenchError("timestep too small")
        skew, step = float(params["skew"]), float(params["step"])
        first = 45e-6 * (skew - 6e-12)
        second = first + 45e-6 * (skew + step - 6e-12)
        return {"vmid": 0.35, "power": 1e-4, "release_start": 0.35, "release_edge": 0.35,
                "control_uv_1": 0.0, "zero_uv_1": 1e6 * first / 8e-12,
                "control_uv_2": 0.0, "zero_uv_2": 1e6 * second / 8e-12}
    return run


def test_a_search_that_stalled_once_runs_at_chgtol_after(tmp_path, monkeypatch):
    from lomswallowpll import pump

    for item in ("header.spice", ".spiceinit"):
        (tmp_path / item).write_text("* empty\n")
    attempts = []
    monkeypatch.setattr(pump.ring_input, "at_corner", lambda folder: 15.8e-15)
    monkeypatch.setattr(pump.spice, "run", fake_stalled_deck(attempts, 1))
    fallbacks, carefuls = [], []
    skew, _, runs, _ = pump.offset_search(tmp_path, "* cells\n", 18, 0, (8e-12, 0.2e-12), fallbacks=fallbacks,
                                          carefuls=carefuls)
    assert skew == pytest.approx(6e-12, abs=0.5e-12)
    # one stalled try, then every run at chgtol 1e-16
    assert attempts == [False] + [True] * runs
    assert carefuls == [1] * runs and fallbacks == [0] * runs


def test_a_run_that_stalls_at_chgtol_too_fails(tmp_path, monkeypatch):
    from lomswallowpll import pump

    for item in ("header.spice", ".spiceinit"):
        (tmp_path / item).write_text("* empty\n")

    def run(deck, folder, params=None, timeout=None, name=None):
        (Path(folder) / name).with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise pump.spice.BenchError("timestep too small")

    monkeypatch.setattr(pump.ring_input, "at_corner", lambda folder: 15.8e-15)
    monkeypatch.setattr(pump.spice, "run", run)
    with pytest.raises(BenchError, match="too small"):
        pump.lock_run(tmp_path, "* cells\n", 18, 0, 0.0, "stalled")


def test_a_window_run_that_stalls_reruns_with_gear(tmp_path, monkeypatch):
    from lomswallowpll import pump

    for item in ("header.spice", ".spiceinit", "cells.spice"):
        (tmp_path / item).write_text("* empty\n")
    decks = []

    def run(deck, folder, params=None, timeout=None, name=None):
        decks.append(Path(deck).read_text())
        if len(decks) == 1:
            (Path(folder) / name).with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise pump.spice.BenchError("ngspice exited 1")
        return {}

    monkeypatch.setattr(pump.spice, "run", run)
    monkeypatch.setattr(pump, "window_cycles", lambda results, errors: list(errors))
    assert pump.window_run(tmp_path, "window_references", [10e-12]) == [10e-12]
    assert "method=gear" not in decks[0] and "method=gear" in decks[1] and "method=trap" not in decks[1]
