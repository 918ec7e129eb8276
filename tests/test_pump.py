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
