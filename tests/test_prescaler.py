import numpy as np
import pytest

from lomswallowpll.divider import MeasureError
from lomswallowpll.prescaler import clock_swing, figures

VDD = 0.7
PERIOD = 1e-9 / 20


def clock_waves(cycles, levels):
    """A clock of cycles input cycles, 40 samples each, swinging between levels[k] in cycle k"""
    time = np.arange(cycles * 40) * PERIOD / 40
    phase = (time / PERIOD) % 1.0
    index = np.minimum((time / PERIOD).astype(int), cycles - 1)
    low, high = np.array(levels)[index].T
    clock = np.where(phase < 0.5, high, low)
    return {"time": time, "v(clk)": clock}


# CLOCK SWING

def test_full_swing_reads_one():
    waves = clock_waves(6, [(0.0, VDD)] * 6)
    assert clock_swing(waves, VDD, PERIOD, 1) == pytest.approx(1.0)


def test_weakest_cycle_sets_the_swing():
    levels = [(0.0, VDD)] * 6
    levels[4] = (0.2, 0.5)
    assert clock_swing(clock_waves(6, levels), VDD, PERIOD, 1) == pytest.approx(0.3 / VDD)


def test_warm_cycles_are_left_out():
    levels = [(0.3, 0.4)] + [(0.0, VDD)] * 5
    assert clock_swing(clock_waves(6, levels), VDD, PERIOD, 1) == pytest.approx(1.0)


def test_too_short_a_run_fails():
    with pytest.raises(MeasureError, match="too few clock cycles"):
        clock_swing(clock_waves(2, [(0.0, VDD)] * 2), VDD, PERIOD, 1)


# FIGURES

def results(merged=(21.0, 20.5), conventional=(19.0, 19.5), swing=0.98, buffered=(16.0, 15.8)):
    found = {("half", 4): 0, ("half", 5): 0}
    for modulus, ghz in zip((4, 5), buffered):
        found[("buffered", "pll_prescaler", modulus)] = {"ghz": ghz, "swing": 0.5}
    for prescaler, ceilings in (("pll_prescaler", merged), ("prescaler_conventional", conventional)):
        for modulus, ghz in zip((4, 5), ceilings):
            found[("driven", prescaler, modulus)] = None if ghz is None else {"ghz": ghz, "swing": swing}
    return found


def test_ratio_of_the_slower_moduli():
    out = figures(results())
    assert out["ceiling_ghz"] == 15.8
    assert out["merged_ceiling_ghz"] == 20.5 and out["conventional_ceiling_ghz"] == 19.0
    assert out["ceiling_ratio"] == pytest.approx(20.5 / 19.0)
    assert out["half_ghz_miscounts"] == 0


def test_weak_driver_fails():
    with pytest.raises(MeasureError, match="driver"):
        figures(results(swing=0.6))


def test_missing_ceiling_leaves_no_ratio():
    out = figures(results(conventional=(None, 19.5)))
    assert "ceiling_ratio" not in out and "conventional_ceiling_ghz" not in out
    assert out["conventional_div5_ghz"] == 19.5
