import numpy as np
import pytest

from lomswallowpll.loop import crossings, phase_errors
from lomswallowpll.spice import BenchError

PERIOD = 4e-9


def square(times, delay):
    phase = ((times - delay) % PERIOD) / PERIOD
    return np.where(phase < 0.5, 0.7, 0.0)


def write_edges(path, delay, control=0.35):
    times = np.arange(0, 40 * PERIOD, 2e-12)
    reference = square(times, 0.0)
    feedback = square(times, delay)
    vctrl = np.full_like(times, control)
    np.savetxt(path, np.column_stack([times, reference, times, feedback, times, vctrl]))


def test_crossing_interpolates_between_samples():
    times = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.6])
    assert crossings(times, values, 0.35) == pytest.approx([1.375])


def test_late_feedback_reads_positive(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, 30e-12)
    _, errors, control = phase_errors(path, 0.35)
    assert np.median(errors) == pytest.approx(30e-12, abs=2e-12)
    assert control[5] == pytest.approx(0.35)


def test_early_feedback_reads_negative(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, -60e-12)
    _, errors, _ = phase_errors(path, 0.35)
    assert np.median(errors) == pytest.approx(-60e-12, abs=2e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        phase_errors(tmp_path / "absent.txt", 0.35)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0 0.1 0 0.2\nnot numbers at all\n")
    with pytest.raises(BenchError):
        phase_errors(path, 0.35)


def test_short_record_fails(tmp_path):
    path = tmp_path / "edges.txt"
    times = np.arange(0, 3 * PERIOD, 1e-12)
    np.savetxt(path, np.column_stack([times, square(times, 0), times, square(times, 0), times, times]))
    with pytest.raises(BenchError):
        phase_errors(path, 0.35)
