import numpy as np
import pytest

from lomswallowpll import ring_input
from lomswallowpll.ring_input import input_capacitance
from lomswallowpll.spice import BenchError


def record(capacitance, ripple=3e-6, ramp=0.0, step=4e-12):
    """Branch current of a sine source on a capacitor, with a ring's uneven kicks and a ramp."""
    times = np.arange(0, 6e-9, step)
    amplitude, frequency, start = 5e-3, 500e6, 1e-9
    omega = 2 * np.pi * frequency
    load = capacitance * amplitude * omega * np.cos(omega * (times - start))
    kicks = ripple * np.sin(2 * np.pi * 5.01e9 * times) ** 9 + 0.3 * ripple * np.sin(2 * np.pi * 15.03e9 * times)
    current = -(load + kicks + ramp * times + 1e-9)
    return times, current, amplitude, frequency, start


def test_windowed_reading_rejects_the_ring_and_a_ramp():
    for capacitance in (4.8e-15, 15.8e-15):
        times, current, amplitude, frequency, start = record(capacitance, ramp=1e-3)
        value = input_capacitance(times, current, amplitude, frequency, start, 2, window=True)
        assert value == pytest.approx(capacitance, rel=2e-3)


def test_windowed_reading_follows_uneven_steps():
    times, current, amplitude, frequency, start = record(15.8e-15)
    uneven = np.sort(np.concatenate([times, times[::7] + 1.3e-12]))
    current = np.interp(uneven, times, current)
    assert input_capacitance(uneven, current, amplitude, frequency, start, 2, window=True) == \
        pytest.approx(15.8e-15, rel=2e-3)


def test_sign_and_short_records():
    times, current, amplitude, frequency, start = record(15.8e-15, ripple=0.0)
    assert input_capacitance(times, -current, amplitude, frequency, start, 2, window=True) < 0
    with pytest.raises(BenchError, match="two modulation periods"):
        input_capacitance(times, current, amplitude, frequency, start, 1, window=True)
    with pytest.raises(BenchError, match="does not span"):
        input_capacitance(times, current, amplitude, frequency, start, 3, window=True)


def test_garbled_current_file_fails(tmp_path):
    path = tmp_path / "ring_input.txt"
    with pytest.raises(BenchError, match="no input current"):
        ring_input.read_current(path)
    path.write_text("0 1 2\n1 nan 3\n" * 60)
    with pytest.raises(BenchError, match="garbled"):
        ring_input.read_current(path)
