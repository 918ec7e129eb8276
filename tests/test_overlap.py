from pathlib import Path

import pytest

from lomswallowpll.overlap import (BandError, Band, band_steps, covered_span, fine_range_percent,
                                  make_band, neighbour_overlaps, overlap_percent, read_bands, spans,
                                  worst_overlap, write_bands)

CASES = Path(__file__).parent / "cases"


def bands(*ranges):
    return [make_band(code, low * 1e9, high * 1e9) for code, (low, high) in enumerate(ranges)]


# KNOWN ANSWERS

def test_overlap_of_two_bands():
    slower = make_band(1, 4.5e9, 5.6e9)
    faster = make_band(0, 5.0e9, 6.0e9)
    assert overlap_percent(slower, faster) == pytest.approx(100 * 0.6 / 5.3, rel=1e-9)
    assert overlap_percent(faster, slower) == pytest.approx(100 * 0.6 / 5.3, rel=1e-9)


def test_gap_is_negative():
    slower = make_band(1, 4.5e9, 4.9e9)
    faster = make_band(0, 5.0e9, 6.0e9)
    assert overlap_percent(slower, faster) == pytest.approx(-100 * 0.1 / 4.95, rel=1e-9)


def test_good_table():
    table = read_bands(CASES / "ring_bands_good.csv")
    assert [band.code for band in table] == [0, 1, 2]
    overlaps = neighbour_overlaps(table)
    assert [overlap.percent for overlap in overlaps] == pytest.approx([100 * 0.6 / 5.3, 100 * 0.5 / 4.75], rel=1e-9)
    assert (overlaps[0].faster, overlaps[0].slower) == (0, 1)
    worst = worst_overlap(table)
    assert (worst.faster, worst.slower) == (1, 2)
    assert worst.percent == pytest.approx(10.526316, rel=1e-6)
    assert covered_span(table, 5e9) == (4.0e9, 6.0e9)


def test_gap_table():
    table = read_bands(CASES / "ring_bands_gap.csv")
    worst = worst_overlap(table)
    assert (worst.faster, worst.slower) == (0, 1)
    assert worst.percent == pytest.approx(-2.020202, rel=1e-6)
    assert spans(table) == [(4.0e9, 4.9e9), (5.0e9, 6.0e9)]
    assert covered_span(table, 5.5e9) == (5.0e9, 6.0e9)
    assert covered_span(table, 4.2e9) == (4.0e9, 4.9e9)
    assert covered_span(table, 4.95e9) == (4.0e9, 4.9e9)  # in the gap: widest span by ratio
    assert covered_span(table) == (4.0e9, 4.9e9)


def test_bands_bridged_by_a_wide_band():
    table = bands((5.0, 6.0), (3.0, 5.5), (4.0, 4.5))
    assert covered_span(table, 5e9) == (3.0e9, 6.0e9)


def test_band_steps():
    assert band_steps([6.0e9, 5.8e9, 5.0e9]) == pytest.approx([100 * 0.2 / 5.8, 16.0], rel=1e-9)


def test_band_steps_in_both_orders():
    assert band_steps([5.0e9, 5.8e9, 6.0e9]) == pytest.approx([16.0, 100 * 0.2 / 5.8], rel=1e-9)


def test_fine_range():
    assert fine_range_percent(make_band(0, 4.0e9, 4.4e9)) == pytest.approx(10.0, rel=1e-9)


def test_band_steps_need_positive_frequencies():
    with pytest.raises(BandError):
        band_steps([5.0e9, 0.0])
    with pytest.raises(BandError):
        band_steps([5.0e9, float("nan")])
    with pytest.raises(BandError):
        band_steps([5.0e9])


# WORST IN BOTH ORDERS

def test_worst_first():
    table = bands((5.0, 6.0), (4.8, 5.1), (4.0, 4.9))
    worst = worst_overlap(table)
    assert (worst.faster, worst.slower) == (0, 1)
    assert worst.percent == pytest.approx(100 * 0.1 / 5.05, rel=1e-9)


def test_worst_last():
    table = bands((5.0, 6.0), (4.9, 5.1), (4.0, 4.95))
    worst = worst_overlap(table)
    assert (worst.faster, worst.slower) == (1, 2)
    assert worst.percent == pytest.approx(100 * 0.05 / 4.925, rel=1e-9)


def test_codes_out_of_order_are_sorted():
    table = bands((5.0, 6.0), (4.8, 5.1), (4.0, 4.9))
    worst = worst_overlap(list(reversed(table)))
    assert (worst.faster, worst.slower) == (0, 1)


def test_rising_bands_pick_the_slower_by_centre():
    table = bands((4.0, 4.9), (4.8, 5.1), (5.0, 6.0))
    worst = worst_overlap(table)
    assert (worst.faster, worst.slower) == (2, 1)
    assert worst.percent == pytest.approx(100 * 0.1 / 5.05, rel=1e-9)


# BAD INPUT

def test_missing_file():
    with pytest.raises(BandError, match="missing"):
        read_bands(CASES / "ring_bands_absent.csv")


def test_missing_column():
    with pytest.raises(BandError, match="f_high"):
        read_bands(CASES / "ring_bands_missing_column.csv")


def test_garbled_number():
    with pytest.raises(BandError, match="not a number"):
        read_bands(CASES / "ring_bands_garbled.csv")


def test_empty_field():
    with pytest.raises(BandError, match="not a number"):
        read_bands(CASES / "ring_bands_truncated.csv")


def test_low_above_high():
    with pytest.raises(BandError, match="above"):
        read_bands(CASES / "ring_bands_reversed.csv")


def test_duplicate_code():
    with pytest.raises(BandError, match="twice"):
        worst_overlap([Band(0, 5e9, 6e9), Band(0, 4e9, 5e9)])


def test_single_band_has_no_neighbour():
    with pytest.raises(BandError):
        worst_overlap(bands((5.0, 6.0)))


def test_nan_end():
    with pytest.raises(BandError):
        make_band(3, float("nan"), 5e9)


def test_round_trip(tmp_path):
    path = tmp_path / "bands.csv"
    write_bands(path, [(0, 5.0e9, 5.5e9, 6.0e9), (1, 4.5e9, 5.0e9, 5.6e9)])
    table = read_bands(path)
    assert table == [Band(0, 5.0e9, 6.0e9), Band(1, 4.5e9, 5.6e9)]
