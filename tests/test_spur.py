import math
from pathlib import Path

import pytest

from lomswallowpll.spice import BenchError
from lomswallowpll.spur import SpurError, spur_file, worst

CASES = Path(__file__).parent / "cases"
REFERENCE = 250e6
KV = 1.4e9


def expected(amplitude, harmonic=1):
    return 20 * math.log10(KV * amplitude / (2 * harmonic * REFERENCE))


# KNOWN ANSWERS

def test_sine_at_reference():
    result = spur_file(CASES / "spur_sine.txt", REFERENCE, KV)
    assert result["fundamental_dbc"] == pytest.approx(expected(1e-3), abs=0.1)
    assert result["sum_dbc"] == pytest.approx(expected(1e-3), abs=0.1)


def test_drift_is_removed():
    result = spur_file(CASES / "spur_drift.txt", REFERENCE, KV)
    assert result["fundamental_dbc"] == pytest.approx(expected(1e-3), abs=0.1)


def test_second_harmonic_counts_at_its_own_offset():
    result = spur_file(CASES / "spur_second.txt", REFERENCE, KV)
    assert result["amplitudes"][2] == pytest.approx(1e-3, rel=0.01)
    assert result["fundamental_dbc"] < expected(1e-3) - 40
    assert result["sum_dbc"] == pytest.approx(expected(1e-3, 2), abs=0.1)


def test_gain_scales_the_spur():
    low = spur_file(CASES / "spur_sine.txt", REFERENCE, KV)
    high = spur_file(CASES / "spur_sine.txt", REFERENCE, 2 * KV)
    assert high["fundamental_dbc"] - low["fundamental_dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)


# WORST OF SEVERAL

@pytest.mark.parametrize("order", [("spur_sine.txt", "spur_larger.txt"), ("spur_larger.txt", "spur_sine.txt")])
def test_worst_picks_the_larger(order):
    results = {name: spur_file(CASES / name, REFERENCE, KV) for name in order}
    name, result = worst(results)
    assert name == "spur_larger.txt"
    assert result["fundamental_dbc"] == pytest.approx(expected(2e-3), abs=0.1)


def test_worst_of_nothing_fails():
    with pytest.raises(SpurError):
        worst({})


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("spur_missing.txt", "no such"),
    ("spur_empty.txt", "empty"),
    ("spur_garbled.txt", "not a number"),
    ("spur_short.txt", "periods"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(SpurError, match=message):
        spur_file(CASES / name, REFERENCE, KV)


def test_gain_must_be_positive():
    with pytest.raises(SpurError):
        spur_file(CASES / "spur_sine.txt", REFERENCE, 0)
