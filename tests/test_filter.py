import pytest

from lomswallowpll import filter as filter_bench
from lomswallowpll.spice import BenchError

CORNER = {"vdd": 0.7}


# PRESET SWITCH

def test_switch_resistance(monkeypatch):
    monkeypatch.setattr(filter_bench.spice, "run", lambda *args, **kwargs: {"vctrl_drop": 240e-6})
    assert filter_bench.switch_resistance("unused", CORNER) == pytest.approx(240.0)


@pytest.mark.parametrize("results", [{}, {"vctrl_drop": -1e-6}, {"vctrl_drop": 0.0}, {"vctrl_drop": 0.2}])
def test_switch_resistance_refuses_a_bad_reading(monkeypatch, results):
    monkeypatch.setattr(filter_bench.spice, "run", lambda *args, **kwargs: results)
    with pytest.raises(BenchError):
        filter_bench.switch_resistance("unused", CORNER)
