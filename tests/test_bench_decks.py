import re
from pathlib import Path

import pytest

from lomswallowpll.spice import FATAL

BENCHES = Path(__file__).resolve().parent.parent / "benches"
# decks of the ring and pump benches that hold the bias and the ring, with the ring's instance
BIASED = {"ring.sp": "xvco", "ring_sweep.sp": "xvco", "ring_noise.sp": "xvco", "pump_ring.sp": "xring"}


def measures(text):
    return {match.group(1): match.group(2) for match in
            re.finditer(r"^\s*meas tran (\w+) when v\(out\)=\$half (.*)$", text, re.MULTILINE)}


def test_single_band_edges_from_the_second_after_td():
    found = measures((BENCHES / "ring.sp").read_text())
    assert found == {"t_first": "rise=2 td=0.7n", "t_last": "rise=4 td=0.7n"}


def test_single_band_run_long_enough_for_the_fourth_edge():
    text = (BENCHES / "ring.sp").read_text()
    assert "let stop = 0.7e-9 + 4.3 * $period * 1.1" in text


def test_edge_before_td_stops_the_run():
    text = (BENCHES / "ring.sp").read_text()
    guard = re.search(r"if t_first < 0\.7e-9\n\s*echo \"(.*)\"\n\s*end", text)
    assert guard, "no guard on the first edge"
    assert FATAL.search(guard.group(1).replace("$code", "0").replace("$index", "0").replace("$&t_first", "6.9e-10"))


@pytest.mark.parametrize("deck, ring", sorted(BIASED.items()))
def test_bias_nodesets(deck, ring):
    text = (BENCHES / deck).read_text()
    nodes = set(re.findall(r"v\(([\w.]+)\)=", "\n".join(line for line in text.splitlines()
                                                        if line.startswith(".nodeset"))))
    assert {"nbias", "pbias", f"{ring}.replica", f"{ring}.bias_ring", f"{ring}.replica_source"} <= nodes
    assert re.search(rf"^X{ring[1:]} .* pll_vco$", text, re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("deck, divider", [("ring_sweep.sp", "xdivider"), ("pump_ring.sp", "xdiv")])
def test_divider_held_in_a_legal_state(deck, divider):
    text = (BENCHES / deck).read_text()
    held = dict(re.findall(rf"^\.ic v\({divider}\.([\w.]+)\)=\{{([01])\*vdd\}}$", text, re.MULTILINE))
    assert len(held) == 47
    # N = 24: M = 6 registered, A = 0
    assert [held[f"program_m{bit}"] for bit in range(3)] == ["0", "1", "1"]
    assert [held[f"program_a{bit}"] for bit in range(2)] == ["0", "0"]
    for name, level in held.items():
        if f"{name}_b" in held:
            assert held[f"{name}_b"] != level, name
