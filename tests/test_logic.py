import json
from collections import deque

import numpy as np
import pytest

from lomswallowpll import logic, logic_package, registers
from lomswallowpll.logic_harness import (KEPT_EDGES, PERIOD_PS, RING_CENTRE_HZ, RING_CONTROLS_V, RING_ROWS_HZ,
                                         Harness, Results, Search, expected_bands, reach, ring_centres,
                                         threshold_hz, tt_blocks)
from lomswallowpll.model import RingTable

K = registers.SEARCH_EDGES


# GENERATED PACKAGE

def test_committed_package_matches_the_register_table():
    assert logic_package.PACKAGE.read_text() == logic_package.text()
    assert logic_package.main(["--check"]) == 0


def test_package_carries_every_pump_code():
    text = logic_package.text()
    for index, divisor in enumerate(registers.DIVISORS):
        assert f"4'd{index}: pump_default = 6'd{registers.PUMP_CODES[divisor]};  // N = {divisor}" in text


def test_package_refuses_a_constant_that_does_not_fit(monkeypatch):
    monkeypatch.setattr(registers, "RETRIES", -1)
    with pytest.raises(ValueError):
        logic_package.text()
    monkeypatch.setattr(registers, "RETRIES", 2)
    monkeypatch.setitem(registers.PUMP_CODES, 20, 64)
    with pytest.raises(ValueError):
        logic_package.text()


# BLOCKS

def test_ring_table_reads_as_the_model_reads_its_centre_row():
    blocks = tt_blocks()
    reference = RingTable(np.array(RING_CONTROLS_V), {band: list(row) for band, row in RING_ROWS_HZ.items()},
                          centre=RING_CENTRE_HZ, centre_control=RING_CONTROLS_V[1], shape="parabola")
    for band in RING_CENTRE_HZ:
        for control in np.linspace(-0.3, 1.0, 66):
            assert blocks.ring.frequency(band, control) == pytest.approx(float(reference.frequency(band, control)),
                                                                          rel=1e-12)


def test_scalar_ring_table_matches_the_model():
    blocks = tt_blocks()
    reference = RingTable(blocks.ring.controls, blocks.ring.frequencies, shape="parabola")
    for band in (0, 1, 31, 38, 62, 63):
        for control in np.linspace(-0.3, 1.0, 66):
            assert blocks.ring.frequency(band, control) == pytest.approx(float(reference.frequency(band, control)),
                                                                          rel=1e-12)


def test_tt_ring_spans_the_second_loop_range():
    blocks = tt_blocks()
    assert blocks.ring.frequency(0, blocks.vmid) == pytest.approx(7.25812e9)
    assert blocks.ring.frequency(48, blocks.vmid) == pytest.approx(3.26812e9)
    # past band 48 along the period of bands 40 to 48
    assert blocks.ring.frequency(63, blocks.vmid) == pytest.approx(2.78e9, rel=0.005)
    assert blocks.ring.frequency(0, 1.0) == pytest.approx(7.95e9, rel=0.005)
    gain = blocks.ring_gain(10, blocks.vmid) / blocks.ring.frequency(10, blocks.vmid)
    assert gain == pytest.approx(0.55, rel=0.02)


def test_unmeasured_bands_lie_between_their_neighbours_in_period():
    centres = ring_centres()
    assert list(centres) == list(range(64))
    periods = [1 / centres[band] for band in range(64)]
    assert all(later > earlier for earlier, later in zip(periods, periods[1:]))
    assert periods[38] == pytest.approx((periods[36] + periods[40]) / 2, rel=1e-12)


def test_reach_spans_the_tuning_rows():
    blocks = tt_blocks()
    low, high = reach(blocks, 20)
    assert 0.88 < low < 0.91
    assert 1.09 < high < 1.11


def test_threshold_follows_the_reload_latency():
    blocks = tt_blocks(load_latency_by_divisor={24: 24.0})
    assert threshold_hz(blocks, 24) == pytest.approx(6e9)
    late = tt_blocks(load_latency_by_divisor={24: 36.0})
    assert threshold_hz(late, 24) == pytest.approx(6e9 * (1 + 0.5 / K))
    # two cycles over N at both ends weigh more at N = 16
    both = tt_blocks(load_latency_by_divisor={16: 18.0, 24: 26.0})
    assert threshold_hz(both, 16) == pytest.approx(4e9 * (1 + 2 / 16 / K))
    assert threshold_hz(both, 20) == pytest.approx(5e9 * (1 + 2 / 20 / K))


def test_expected_bands_at_the_ends_and_inside():
    blocks = tt_blocks()
    assert expected_bands(blocks, 24, 0.5) == {0, 1}
    assert expected_bands(blocks, 16, 3.0) == {63}
    inside = expected_bands(blocks, 20, 1.0)
    threshold = threshold_hz(blocks, 20)
    boundary = min(inside)
    assert blocks.ring.frequency(boundary, blocks.vmid) >= threshold * 0.997
    assert blocks.ring.frequency(boundary + 2, blocks.vmid) < threshold


# DECISION READING

def harness_with(edges, tmp_path):
    harness = Harness(None, Results(tmp_path / "results.json"), "test")
    harness.blocks = tt_blocks()
    harness.edges = deque(edges, maxlen=KEPT_EDGES)
    return harness


def spaced(first, spacing, count=80):
    return [first + index * spacing for index in range(count)]


def test_flag_reads_fast_and_slow(tmp_path):
    fast = harness_with(spaced(5000, 3900), tmp_path)
    slow = harness_with(spaced(5000, 3990), tmp_path)
    assert fast._flag(0) is True
    assert slow._flag(0) is False


def test_flag_ignores_edge_order(tmp_path):
    edges = spaced(5000, 3900)
    harness = harness_with(list(reversed(edges)), tmp_path)
    assert harness._flag(0) is True


def test_flag_makes_no_verdict_on_a_tie(tmp_path):
    last = K * PERIOD_PS
    tied = harness_with(spaced(last - (K - 1) * 3950, 3950), tmp_path)
    assert tied._flag(0) is None
    on_clear = harness_with([PERIOD_PS // 2] + spaced(5000, 3900), tmp_path)
    assert on_clear._flag(0) is None


def test_flag_drops_edges_inside_the_clear(tmp_path):
    # 2.05 edges a period from 1.5 ns: the first is lost, and the ring still reads fast
    harness = harness_with(spaced(1500, 1950, 200), tmp_path)
    assert harness._flag(0) is True
    # exactly K edges after the clear, the last one late: slow even though K + 1 came in all
    late = harness_with([1000] + spaced(5000, 3990), tmp_path)
    assert late._flag(0) is False
    # an edge just past the clear, a period before the reference, counts
    counted = harness_with([2100] + spaced(2100 + 3990, 3990, K - 1), tmp_path)
    assert counted._flag(0) is True


def search_edges(blocks, divisor, bands, scale=1.0):
    """Divider edges (ps) for decisions loaded every K + 2 periods with the given bands."""
    edges = []
    loads = []
    for decision, band in enumerate(bands):
        start = decision * (K + 2) * PERIOD_PS
        loads.append((start, band))
        rate = blocks.ring.frequency(band, blocks.vmid) * scale
        first = start + blocks.latency(divisor) / rate * 1e12
        spacing = divisor / rate * 1e12
        end = start + (K + 2) * PERIOD_PS
        edges += [round(time) for time in np.arange(first, end, spacing)]
    return loads, edges


def honest_search(blocks, divisor):
    """Bands that a correct controller loads; the nearest-band decision runs on c alone."""
    threshold = threshold_hz(blocks, divisor)
    code, bit, bands = 0, 32, []
    for _ in range(6):
        trial = code | bit
        bands.append(trial)
        if blocks.ring.frequency(trial, blocks.vmid) >= threshold:
            code = trial
        bit >>= 1
    return bands, code


def test_an_honest_search_passes(tmp_path):
    blocks = tt_blocks()
    bands, code = honest_search(blocks, 20)
    loads, edges = search_edges(blocks, 20, bands + [code])
    harness = harness_with(edges, tmp_path)
    harness.open_search = Search(20, 1.0)
    harness.open_search.loads = loads
    # on c alone the last decision reads fast, so c + 1 is the answer
    harness._close_search(code + 1)
    failed = [entry for entry in harness.results.checks if not entry["passed"]]
    assert not failed
    assert len(harness.results.checks) >= 8


def test_a_search_that_goes_the_wrong_way_fails(tmp_path):
    blocks = tt_blocks()
    bands, code = honest_search(blocks, 20)
    flipped = [bands[0], bands[1] ^ 32 ^ 16 if bands[1] & 32 else bands[1] | 32]
    loads, edges = search_edges(blocks, 20, flipped)
    harness = harness_with(edges, tmp_path)
    harness.open_search = Search(20, 1.0)
    harness.open_search.loads = loads
    harness._close_search(None)
    assert any(not entry["passed"] for entry in harness.results.checks)


def test_a_wrong_result_fails(tmp_path):
    blocks = tt_blocks()
    bands, code = honest_search(blocks, 20)
    loads, edges = search_edges(blocks, 20, bands + [code])
    harness = harness_with(edges, tmp_path)
    harness.open_search = Search(20, 1.0)
    harness.open_search.loads = loads
    harness._close_search(code)
    assert [entry["check"] for entry in harness.results.checks if not entry["passed"]] == [
        "search 1 (N = 20): result"]


# RESULTS FILE

def good_record():
    return {"checks": [{"case": "a", "check": "b", "passed": True, "detail": ""},
                       {"case": "a", "check": "c", "passed": False, "detail": ""}],
            "failures": 1, "figures": {"reset_unknowns": 0}, "cases": {"a": {}}, "expected_cases": ["a"]}


def test_results_are_read(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(good_record()))
    assert logic.read_results(path)["failures"] == 1


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_results(tmp_path / "absent.json")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(good_record())[:-7])
    with pytest.raises(logic.LogicError):
        logic.read_results(path)


@pytest.mark.parametrize("change", [
    lambda record: record["figures"].pop("reset_unknowns"),
    lambda record: record["cases"].pop("a"),
    lambda record: record.update(expected_cases=[]),
    lambda record: record.update(failures=0),
    lambda record: record.pop("checks"),
])
def test_partial_results_fail(tmp_path, change):
    record = good_record()
    change(record)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(record))
    with pytest.raises(logic.LogicError):
        logic.read_results(path)
